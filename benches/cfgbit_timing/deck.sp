* dur_cfgbit_1 setup, hold and pulse width on PA, PB and PC, @CORNER@ corner, round @ROUND@
.lib @MODELS@/cornerMOSlv.lib @MOS@
.include "@NETLIST@"
.temp @TEMP@
.option @OPTIONS@

xdut @PORTS@ dur_cfgbit_1
vvdd vdd 0 @VDD@
vvss vss 0 0
vnrm nrm 0 0
vre re 0 0
cq q 0 @LOAD@
crb rb 0 @LOAD@

* PULSE TRAINS
@SOURCES@

.control
save @SAVES@
let transients = 0
tran @STEP@ @STOP@ 0 @MAX_STEP@
let transients = transients + 1

* STORAGE NODES
@MEASURES@

echo "session.transients = $&transients"
quit
.endc
.end
