* psrr: supply rejection at 1 kHz, slow mode, mid code (10000) unless `--at code=N` (0 to 31), 2 pF load
* A 1 V AC signal on the supply; psrr_db = -20 log10 |v(vref)| at 1 kHz (the stretch row psrr_1k), and the same
* over the band 10 Hz to 100 kHz, 20 points a decade, written to psrr.txt: recava.post psrr prints the band's worst
* rejection and its frequency (design review G3: at ss the 1 kHz figure sits in a notch where two paths cancel). A trim pin's high level is the
* supply itself, as a static CMOS level from the same domain would be: each pin has 1 kohm to vdd when its bit
* is 1, to vss when it is 0 (the other resistor 1e15 ohm).
.param fast=0
.param code=16
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
.include spice/recava.spice
Vdd vdd 0 dc {vdd} ac 1
Rmp mode 0 1k
Rt0h vdd trim0 {1e3 + (1 - b0)*1e15}
Rt0l trim0 0 {1e3 + b0*1e15}
Rt1h vdd trim1 {1e3 + (1 - b1)*1e15}
Rt1l trim1 0 {1e3 + b1*1e15}
Rt2h vdd trim2 {1e3 + (1 - b2)*1e15}
Rt2l trim2 0 {1e3 + b2*1e15}
Rt3h vdd trim3 {1e3 + (1 - b3)*1e15}
Rt3l trim3 0 {1e3 + b3*1e15}
Rt4h vdd trim4 {1e3 + (1 - b4)*1e15}
Rt4l trim4 0 {1e3 + b4*1e15}
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
.control
set num_threads=1
op
ac lin 1 1k 1k
let rej = -db(v(vref))
echo "psrr_db = $&rej"
ac dec 20 10 100k
let rej_db = -db(v(vref))
set wr_vecnames
set wr_singlescale
wrdata psrr.txt rej_db
.endc
.end
