# Project xschemrc for abbar: the kit's rc file, nothing added.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
