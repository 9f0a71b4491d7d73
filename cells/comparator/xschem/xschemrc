# Project xschemrc for the comparator: the kit's rc file, nothing added (CACE runs xschem here).
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
