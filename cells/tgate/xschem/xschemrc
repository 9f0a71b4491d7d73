# Project xschemrc for tgate: the kit's rc file, nothing added.
# CACE runs xschem from this folder and picks this file up.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
