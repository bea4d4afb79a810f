* Recava: the top level, written by hand. The four leaves wired as the architecture's block diagram shows;
* no devices of its own. Leaves come from the xschem netlists (build/*.spice, made by `make`).
*   vc  the core's output, a picoamp node that never leaves the IP: buffer inp and OTA inp (gates only)
*   g   OTA output, the follower's gate;  vr  the follower's source on the fast-mode resistor
*   pb  bias line of the buffer (tail, second-stage load);  pt  the OTA tail's bias line
*   d, s0..s4  the core's drain node and trim-group wells: ports of the core only so that the p-well to
*              deep-n-well junctions (recava_wells, written by layout/core.tcl from the drawn wells) reach them
.subckt recava vdd vss vref mode trim0 trim1 trim2 trim3 trim4
xcore vdd vss vc trim0 trim1 trim2 trim3 trim4 d x s0 s1 s2 s3 s4 recava_core
xwells vdd vss d x vc s0 s1 s2 s3 s4 recava_wells
xbias vdd vss mode g vr pb pt recava_bias
xota vdd vss vc vr g pt mode recava_ota
xbuf vdd vss vc vref vref pb mode recava_buf
.ends recava
