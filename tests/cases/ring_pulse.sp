* ring_pulse: period and supply charge of a source of known period
* ------------------------------------------------------------------------
* ring_pulse.sp  Ring measurements on a hand-set source
* ------------------------------------------------------------------------
* The probe net n1 follows the source, and 1.8 V across 1.8 kohm draws 1 mA
* from VPWR, so the measured power is 1.8 mW by hand.

VVPWR  VPWR 0 1.8
Rdrain VPWR 0 1.8k
Vprobe n1   0 ${source}

.control
set num_threads=1
tran 1p ${tstop} 0 1p
${measurements}
.endc
.end
