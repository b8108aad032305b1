"""Post-processing of the trim bench: reads trim_table.csv in $SIGNOFF_DIR and prints the
figures of measure.trim as 'name = number'."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import trim  # noqa: E402


def main(folder):
    for name, value in trim.figures(trim.read(os.path.join(folder, "trim_table.csv"))).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(os.environ["SIGNOFF_DIR"])
