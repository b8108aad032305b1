# The project's xschem library on top of the kit's. The kit's rc picks its models and menus
# by the PDK variable, which another kit's setting in the shell would redirect, so it is set
# here before the kit's rc is read.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set ALACRITY_ROOT [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$ALACRITY_ROOT/xschem
