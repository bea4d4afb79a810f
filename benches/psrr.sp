* psrr: supply rejection at 1 kHz, slow mode, mid code (10000), 2 pF load
* A 1 V AC signal on the supply; psrr_db = -20 log10 |v(vref)| at 1 kHz. The trim pin's high level is the
* supply itself, as a static CMOS level from the same domain would be.
.param fast=0
.include spice/recava.spice
Vdd vdd 0 dc {vdd} ac 1
Rmp mode 0 1k
Rt4 vdd trim4 1k
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 trim3 0 1k
Xdut vdd 0 vref mode trim0 trim1 trim2 trim3 trim4 recava
Xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1
.control
set num_threads=1
op
ac lin 1 1k 1k
let rej = -db(v(vref))
echo "psrr_db = $&rej"
.endc
.end
