# Magic batch: paint a bare rppd body with poly heads and write GDS (env MG_OUT) to check EXTBlock 111/0.
cd $env(MG_OUT)
load rtest -silent
box values 0 0 0 0
box values 0um 0um 0.5um 2um
paint pres
box values 0um -0.5um 0.5um 0um
paint poly
box values 0um 2um 0.5um 2.5um
paint poly
gds write rtest.gds
quit -noprompt
