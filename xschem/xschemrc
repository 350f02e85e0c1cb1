# alyra xschemrc: the kit's settings with the project's cells
set env(XSCHEM_USER_LIBRARY_PATH) [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
