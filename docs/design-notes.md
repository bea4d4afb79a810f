# Recava design notes

Each design failure met on the way, with its cause and fix, a few lines each; then the budgets of the
architecture that the first cut misses, and by how much. Figures name the run that made them: `signoff sim
signoff/recava.toml BENCH --corner C` (folders under build/signoff/), or a block bench of the first cut, run outside
the project while each leaf was built (those decks are not part of the project and are named as block runs).

## Core (recava_core)

1. **The zero-TC output sat at 0.14 V with a short M2.** Cause: with M2 at L = 1 um, the threshold difference between
   the 5 V diode and the lvt leakers is small, so the ratio that cancels the slope leaves little V_GS. Fix: M2 at
   L = 5 um, whose threshold is higher; the zero-TC output is about 0.28 V at N = 48 (exploratory core runs with m=
   copies, 0..70 C in 5 C steps).
2. **M2 dominates C(vc), and tau is over budget.** Cause: at the zero-TC point the 5 V diode runs at a current density
   fixed by the threshold difference, so its gate area per picoamp is fixed too (about 450 fF for W = 75, L = 5).
   A longer M2 raises the output but costs L^2 in area. Not fixed in the first cut: tau = 5.39 ms at ss, 0 C, code
   00000 against the 4 ms budget (`tau` at ss). Ways for the corner closure: M2 at L = 4 (lower output, about 15 %
   less C), a larger fixed count N0 with a narrower trim range, one well outline for the fixed units (perimeter
   about 90 um in place of the summed 432 um: 4.4 ms in a block run).
3. **The kit's well junction broke Kirchhoff's current law.** Cause: the kit's card for the p-well to deep-n-well
   junction divides rs = 900e-12 ohm um^2 by the area in um^2, about 2e-12 ohm for the core's wells; that 5e11 S
   internal node leaves microamps unaccounted in double precision, and the core fell into false operating points
   (vc = 0.86 V with a 2.6 uA internal loop). Fix: `spice/make_pw2dn.py` writes the kit's card with rs = 0 from
   $PDK_ROOT at build time (`recava_pw2dn`); every other parameter, with its corner dependence, is the kit's.
4. **The well diodes were nearly absent at first.** Cause: the card scales cj by 1e-12 and cjsw by 1e-6, so area and
   perimeter are in um^2 and um, not m^2 and m. Fix: the generator writes them in um^2 and um (20 um^2 and 18 um per
   unit, an estimate until drawn: about 10 fF a unit at 1.5 V reverse bias).
5. **vc dipped below its final value after the ramp (tt, code 12: -2 % at 1.5 ms).** Cause: the off groups' wells,
   parked on d, couple d up to about 1.53 V on the ramp; d then falls only at I/C and pulls vc down through M1's
   drain junctions. Fix: CD, a 660 fF kit MIM from d to vss, so that d starts below its final value and MS pulls it
   up; 300 fF was not enough at ss, 0 C, code 0, 600 fF was (block runs). vc now approaches from above at every code
   tried, so no start-up capacitor on vc was needed: the well junctions to vdd overshoot it (623 mV peak at ss, 0 C).
6. **Trim step over budget.** Cause: the simulated slope moves about 5.4 uV/C per unit at N = 48 (19 ppm/C), three
   times the U_T/N estimate; with the corner spread of the zero-TC count (N = 34 at ff to 68 at ss) and five bits,
   w = 2 units per LSB is needed to cover the range, giving a step of about 38 ppm/C at the typical code against the
   15 ppm/C budget. Kept: the specification's tempco row is what binds, and it is met at tt with the step
   (105 ppm/C, `trim` at tt); half a step adds up to 19 ppm/C to the curvature.

## Bias loop (recava_bias, recava_ota)

7. **Fast current 125 nA in place of 150 nA.** Cause: the kit model's effective width of res_xhigh_po (0.35 -
   0.056 um, less a narrow-width term) gives 2.42 Mohm for 4 x 82 um. Fix: 4 x 64 um, 1.88 Mohm.
8. **Leakage floor spread 4000:1 with short lvt leakers.** Cause: short-channel lvt leakage (barrier lowering,
   threshold roll-off) spreads far more over corners than a long channel does; at ff, 70 C slow mode drew 146 nA.
   Fix: 88 x nfet_01v8_lvt W = 20, L = 0.5 at V_GS = 0: 116 pA at ss 0 C, 1.44 nA at tt 27 C, 29.6 nA at ff 70 C
   (255:1; block runs). A native floor over an NMOS diode spread 1500:1 and was dropped.
9. **0.70 fC into vc per mode edge through the OTA.** Cause: a regular-threshold PMOS pair with its body on vdd
   swings its common source from 0.85 to 1.27 V as the tail current scales. Fix: an lvt pair (0.49 to 0.86 V):
   0.05 to 0.06 fC per edge at ss, tt and ff (block runs), within the 0.15 fC budget.
10. **vr - vc reached 3.1 % of vc at ff, 70 C (design review R9 asks for 2 %).** Cause: systematic offset of a
    29 dB 5T OTA whose mirror node sat 0.24 V from its output. Fix: pair L = 2 and an lvt mirror: worst 1.1 % at
    the corners run. Under mismatch sigma(vr - vc) is 10 to 12 mV (about 4 % of vc) in a 30-draw block run, so R9 is
    met nominally but not at 3 sigma; larger devices trade it against edge charge and settling (W2 L2 + W2 L8:
    8 mV, 0.11 fC, 185 us). Open for the corner closure.

## Buffer (recava_buf)

11. **3.9 fC into inp per mode edge.** Cause: the input pair's source and drain rise about 0.19 V as every current
    scales by 100, and couple through the pair's gate capacitance. Fix: CX, an 8.6 fF kit MIM from pb to inp: pb
    falls by a swing that tracks the pair's (ratio 0.76 to 0.79 at every corner).
12. **(Superseded by item 23.) With CX, the cancellation held at tt only (-0.9 fC at ss, +0.46 fC at ff).** Cause: the pair's inversion charge,
    which grows with L^2, follows the inversion level, which the pb swing does not track. Fix: the pair went from
    W = 8, L = 2 to W = 32, L = 0.5 (same area, same offset) and CX was resized: 0.08 fC at tt, 0.20 to 0.21 fC at
    ss and ff (block runs), still over the 0.15 fC budget there. Open for the corner closure.
13. **GBW 206 kHz with Cc = 1 pF, then 58 to 60 degrees with the short pair.** Cause: the pair ran in moderate
    inversion, then the short pair's higher gm pushed GBW to 390 kHz. Fix: Cc = 0.70 pF: 351 kHz and 63 degrees at tt
    fast (`buffer_loop` at tt).
14. **(Superseded by item 22: mode now bypasses the load-line delay.) The mode pin is unused in the buffer.** Every current follows pb, so one Cc holds the phase margin in both
    modes (64 degrees slow, 63 fast at tt), and with no switch there is no switch charge on the output or on inp.
    The port stays, as the architecture gives it.

## Benches

15. **The start-up bench read the slow-mode supply current as never settled.** Cause: with the trapezoidal rule the
    current rang from step to step by +-7 % at 10 us steps around a flat 1.85 nA. Fix: Gear integration in the
    supply and startup decks; startup_slow then reads 6.4 ms at tt, 0 C.
16. **ngspice stores a measure under its own name**, and a measure named like a node hid that node's vector
    (block benches). Fix: no measure shares a node's name; the project's decks write waveforms with wrdata and the
    figures are computed in `recava/post.py`.
17. **A value kept before a second `op` belongs to the previous plot.** Fix: the gmin deck carries the first
    reading in a string variable across the second operating point.

## Seen, not yet judged

18. **(Judged and repaired in item 22.) vref jumps at the mode edges** (docs/system_tt.png, from the system run at tt): about +105 mV for a few
    microseconds when mode rises, and -25 mV when it falls, back within 1 mV some 150 us later. The system bench reads
    at fixed times after each edge (200 us after the rise, 2 ms after the fall), as the architecture defines
    function, so these do not count against it; a converter that samples within 150 us of a fall would see them.
    Cause to be found at the corner closure: the buffer's currents step by 100 while its compensation node holds
    its old charge.

## Corner closure (after the first cut)

19. **The trimmed curve was curvature (review C5).** At tt the trimmed output was a 2.1 mV bow with its minimum
    near 35 C: 105 of the 150 ppm/C. The currents into vc (bench `currents`, `signoff sim signoff/recava.toml
    currents --corner tt --schematic`, tt, code 13; final circuit, drawn wells) name the cause: at 0 / 35 / 70 C
    the M1 channels carry 14.8 / 153.6 / 989.8 pA, the M1 drain junctions add 0.031 / 0.387 / 15.0 pA (1.5 % at
    70 C), the islands' junctions 0.007 / 0.017 / 1.03 pA, the switches' junctions take out 0.003 / 0.022 /
    0.78 pA; M2 and M3 carry the rest out (10.98 + 3.83, 136.4 + 17.6, 946.0 + 59.0 pA), and the sum is within
    0.5 fA of zero. The bow is the
    channel law itself: the lvt leakers against the 5 V diode, whose slope factors and threshold terms differ, so
    V(vc) is not linear in T; block runs of the bare pair (M1 units against M2, continuous trim, 0..70 C, tt) bow
    1.81 mV with the junctions and 1.91 mV without them, and 1.7 to 2.0 mV for M1 at L = 0.35 to 1 um and M2 at
    L = 4 to 8 um, so no size of the pair removes it. Fix (one attempt, kept): M3, a regular-threshold nfet_01v8
    diode of W 0.84 / L 16 beside M2. The two diodes share the core current in a ratio that moves with
    temperature, which bends V(vc) the other way: the bare pair's bow fell to 0.40 mV at tt, 0.51 mV at ss and
    0.34 mV at ff (block runs; L = 12: 0.69 mV, L = 8 with W 0.42: 0.78 mV). M3 takes part of the current, so
    the zero-TC count fell from 48 to 32 at tt (40 at ss, 24 at ff) and the output from 282 to 262 mV; the trim
    became N = N0 + code with one unit per LSB.
    - Attempt 1, N0 = 16: tempco 23.8 / 33.1 / 34.1 ppm/C (tt / ss / ff, `trim`), but tau = 7.37 ms and
      startup_slow 20.3 ms at ss (`tau`, `startup` at ss): missed, not kept.
    - Attempt 2, N0 = 20 (kept): tempco 30.3 / 33.1 / 34.1 ppm/C, startup_slow 18.2 ms at ss, tau 6.40 ms;
      line_reg rose to 7.32 %/V at ss (item 20 names why). Every other row held (`signoff run` of the branch).
20. **The PMOS park switches put gate-induced drain leakage into vc.** The first run of bench `currents` (M3 in place, the first
    cut's estimated wells and PMOS park switches) did not balance: 0.37 / 0.38 / 0.77 pA more left vc through M2
    and M3 than entered through M1 at 0 / 35 / 70 C. Cause: an on group's PMOS park switch
    has its gate at vdd over its drain at vc, 1.5 V, and the kit's model gives it 0.12 pA of GIDL into vc, nearly
    independent of temperature (2.5 % of the core current at tt, 0 C; far more at ss, 0 C) and rising with the
    supply: it tilted the cold end, moved with the code, and set line regulation at ss. Fix: the park switch is an
    NMOS (0.42/1) from d to s_k on the complement of trim_k, made by a minimum inverter per bit inside the core;
    an off NMOS sends its GIDL from d to the substrate. The currents then balance within 0.5 fA, and (`signoff run`
    on the schematic) tempco is 30.8 / 38.8 / 19.9 ppm/C, line_reg 3.48 / 3.23 / 4.14 %/V (from 7.32 at ss),
    out27 within -0.73 .. +0.55 %, startup_slow 18.2 ms at ss, mismatch 40 of 40 (codes 17 to 21 at ss, tempco
    31.7 to 42.3 ppm/C, output within -1.4 .. +1.7 % of nominal).
21. **`make` exited 1 on a clean clone (review C9).** Cause: the typical target ran `signoff sim ... supply --at
    fast=1`, and `--at` puts every row of the bench at that condition, so iq_slow (a row at fast = 0) was judged
    against the fast-mode current. Not the tool's fault: without `--at`, `signoff sim` runs each row under its own
    conditions. Fix: `make` runs each bench once with no `--at`, prints the rows at tt and exits 1 only when a bench
    fails or a row misses; `.ci/run` runs `make` and then `make test`.

22. **The mode edges moved vref by tens of mV (review C2, C3).** When mode rose, vref overshot by +80 mV (tt) and
    +97 mV (ss); when it fell, it dipped 20 to 25 mV and took over 2 ms to return at ss. Cause: all the buffer's
    currents step by 100 with pb, and Cc, hung between o1 and out, needs first-stage charge to follow the new
    V_GS of the driver; in slow mode the first stage has nanoamps to give. Fix, in four steps (each run with
    `signoff sim signoff/recava.toml system --corner tt,ss,ff` on the buffer's branch, first-cut core; fall /
    rise dev in %):
    - Cc's lower plate moved to ls = out + V_GS(MLS), a diode fed by 6 of the 24 load units and run at the
      driver's current density, so ls steps with o1 and Cc needs no charge at an edge: 1.64 / 5.09 at tt.
    - The level shift turned the fall's dip into a +4.7 mV, 50 us bump: the mirror's gates on d1 take charge at an
      edge, and the same charge arrives on o1 as MP1 over MN2. MND1, one copy of the mirror device with its gate on
      o1, matches the two nodes (two copies over-corrected: 0.92 / 8.74 at tt): 0.43 / 3.99 at tt, 0.48 / 6.97 at
      ss.
    - The rise still overshot by 10 to 17 mV for 1 to 1.5 us: the load follows pb at once while the pair and d1
      take 1 to 2 us. RL, 4 x 60 um of xhigh_po (about 1.7 Mohm) from pb to the load gates, delays the load by
      about 1 us: rise 2.65 / 2.80 / 1.99 at tt / ss / ff, but a +2.7 mV, 1 us bump at every fall (0.94 at ff).
    - MSL, an lvt PMOS across RL with its gate on mode, shorts RL in slow mode, so the load drops at once at a
      fall and is delayed only at a rise. This is the use of the buffer's mode port (review C8): 0.43 / 2.62,
      0.21 / 2.89, 0.35 / 2.20.
    - Cc went from 0.70 to 0.52 pF: the level shift had cut the fast-mode GBW at ss to 233 kHz (budget 300).
23. **The MIM cancellation of the pair's edge charge could not track the corners (review C1).** Per volt of pb,
    the MIM moved +22 % / -19 % with the cap corner at ss / ff, while the pair's charge per volt moved the other way
    with the transistor corner (7.9 / 9.2 / 12.2 fF/V needed at ss / tt / ff). A pair in an n-well on its tail
    gave a flat charge per volt (37 to 42 fF/V) but three times more charge to cancel, to 2 %: dropped. Fix: two
    MOS capacitors from inp to pb in place of the MIM: MXN (nfet_01v8 15.4/0.15, channel never formed: its gate
    overlap, flat at 4.75 / 4.93 / 5.11 fF/V) and MXP (pfet_01v8 4.4/0.15, the pair's own device type near
    threshold: the part of the pair's charge that grows with inversion). Edge charge within +-0.10 fC at tt, ss, ff
    and at both passives-against-transistors crossings (bench `edge`).
24. **The core's wells and the supply (review C4).** Bench `vccaps` (`make review`: tt, slow mode, mid code,
    schematic core with the drawn wells beside it) lists every capacitance on vc with its far node's ripple at
    1 kHz (per volt of supply) and its step at a mode rise; the contribution is capacitance times ripple over C(vc):

    | on vc, to | capacitance (fF) | far node | ripple at 1 kHz | share of C(vc) x ripple | step at mode rise (mV) |
    |---|---|---|---|---|---|
    | M1 drains (36 units on vc), overlap and junction | 92.4 | d | 0.331 | 3.9 % | -0.01 |
    | p-well islands on vc to the deep n-well | 94.0 | d | 0.331 | 4.0 % | -0.01 |
    | M2 (5 units), gate and drain | 513.8 | vss | 0 | 0 | 0 |
    | M3, gate and drain | 33.9 | vss | 0 | 0 | 0 |
    | MN4 (on), channel under its gate | 3.3 | trim4 pin (at the supply) | 1 | 0.42 % | 0 |
    | switch junctions, MN0..3 and MQ4 gate overlaps | 2.4 | vss, trim pins low, trim4_b | 0 | 0 | 0 |
    | OTA pair: source, drain | 0.12 | cs, x | 0.28, 0.06 | < 0.01 % | +171, +168 |
    | OTA pair: gate over its n-well | 2.6 | vdd | 1 | 0.33 % | 0 |
    | buffer pair: source, drain | 6.9, 2.4 | tail, o1 | 0.30, 0.17 | 0.27 %, 0.05 % | +144, +192 |
    | buffer pair: gate over its n-well | 17.7 | vdd | 1 | 2.25 % | 0 |
    | MXN, MXP channel ends | 10.5 | pb | 0.96 | 1.28 % | -241 |
    | MXN body, MXP n-well | 5.1, 1.4 | vss, vdd | 0, 1 | 0.18 % | 0 |
    | total | 786.6 | | | 12.6 % | |

    vc itself reads 0.099 of the supply (-20.1 dB) at 1 kHz; the sum above is the bound with M2's conductance
    ignored. At a mode rise the buffer pair's tail and o1 and the MOS capacitors' pb step by +144, +192 and
    -241 mV; the cancellation (item 23) leaves -0.085 / +0.080 fC per edge at tt (bench `edge`). The first cut's
    wells sat on a deep n-well on vdd, so the islands saw the full ripple: vc was at -6.6 dB. The one recorded
    attempt: the deep n-well on d, which MS and CD hold (kept). On the extracted first-cut core it moved vc from
    -12.9 to -18.1 dB at tt (psrr 13.8 to 20.4 dB; startup_slow at ss 13.4 to 15.2 ms, vc's ramp peak +118 to
    +34 mV above final). d is not quiet: MS's conductance at the core's current against CD and the deep n-well's
    own capacitance puts a pole near 1 kHz at tt, so d carries 0.33 of the ripple and the d side still holds 7.9 of
    the 12.6 %; the architecture's 1 % is missed. Next levers, not taken: a larger CD (doubling it about halves the
    d share; area), the buffer's pair in an n-well on its tail (2.25 %; item 23 found its edge charge three times
    larger). psrr_1k is 20.6 / 31.9 / 29.9 dB at tt / ss / ff in the final `signoff run` (first cut 7.0 / 4.8 /
    25.1); the rise at ss came with the repaired buffer (item 22), whose cause there was not isolated. psrr_1k stays
    a stretch row.

25. **The wells of the drawn core (review C6).** Separate p-wells per trim group stop units of different groups
    from sharing a well, and one shared p-well on vc would put every off unit's drain junction on vc (about
    +200 fF at code 00000). Chosen: a common centroid at island level (layout/core.tcl). Two rows of p-well islands
    in one deep n-well, row B being row A turned 180 degrees about the array's centre: the 20 fixed units in four
    islands of 5, group 0 as two half units (W 2) in two islands, group 1 in two islands of 1, group 2 two of 2,
    group 3 two of 4, group 4 four of 4, and one-unit dummies on vss at the row ends in wells of their own; each
    island is one kit device of n fingers in its own p-tap ring, with 1.0 um of n-well between islands (taps
    1.36 um apart: Magic's read-back merges islands whose taps are 1.1 um apart or less). Counted from the floor
    plan before drawing (bench `tau` at ss on the schematic with the islands' junctions): C(vc) = 660 fF, tau =
    5.09 ms at ss, 0 C, code 00000. Drawn and extracted: C(vc) = 722 fF, tau = 5.58 ms (`tau` at ss, with the first cut's
    buffer); 727 fF and 5.61 ms with the repaired buffer's MOS capacitors on vc (`make review`); the hand
    count (`python3 layout/ccount.py ss 0`: M2 470.5, vc islands 78.1, wiring 79.1, fixed M1 43.9, buffer gate
    30.6, M3 25.7, OTA gate 2.8, switches 2.0 fF) agrees with the extraction within 0.8 % at codes 00000 and 11111,
    ss and tt. The budget of 4 ms stays missed: M2 holds two thirds of C(vc), and its gate area per picoamp is set
    by the zero-TC point (item 2); the curvature repair (item 19) lowered the current at code 00000. A shorter M2
    does not buy it back: with M2 at L = 3.5 and M3 re-fitted (W 1.26 / L 6), block runs of the bare pair (tt, ss,
    ff) put the zero-TC count at 24.8 in place of 31.6 at tt, so M2's gate area per unit of core current (W L / N)
    falls by only 11 %, while the bow rises from 0.40 to 0.52 mV at tt and the output falls to 214 mV.
    The part list above was the first drawn core's, and its parts summed to 732.7 fF against a hand count of
    739.6 fF (design review D10). For the core as it now stands (cascode, x, 22 fixed units, one island outline
    for every unit), `python3 layout/ccount.py ss 0` (ss, 0 C, code 00000, d and x held) counts: M2 470.7, vc
    islands 239.5 (335.6 um^2 and 254.9 um at 0.21 V reverse), wiring 103.4, fixed M1 units with the two off
    dummies 65.7, buffer input gate 38.1, M3 25.6, start-up lift 7.3, OTA input gate 2.8, switches MN_k 2.0,
    MC's gate 0.9 fF: 956.0 fF, the printed hand count 956.1 fF, against 941.7 fF extracted (-1.5 %; with the
    islands' area term as the view holds it, 941.2 fF, 0.06 %). The same at code 11111: 1494.3 against 1458.0 fF;
    tt: 917.1 / 910.8 fF (00000), 1398.4 / 1381.9 fF (11111). With d and x free, as bench tau sees it, C(vc) is
    665.8 fF at ss, code 00000: the islands face x, which follows vc through MC, so most of their capacitance is
    bootstrapped.
26. **The well junctions beside the drawn core.** Magic's SKY130 extraction writes no p-well to deep-n-well
    device, and LVS refuses ideal elements, so the compared schematic holds devices only and the junctions travel
    in recava_wells, beside the core in the top level, written by layout/core.tcl from the drawn islands (ports d
    and s0..s4 exist for it). Magic already extracts a linear island-to-deep-n-well capacitance of 0.12 fF/um^2, so
    each junction diode carries 0.590 of the island's area (1 - 0.12 / 0.293, the card's area capacitance at 0.7 V
    reverse at tt) and the whole perimeter. A first version scaled the leakage by 0.59 too; leakage is real current
    into vc that Magic does not extract, so the other 0.410 of the area now sits on a leakage-only copy of the card
    (cj = cjsw = 0, written by spice/make_pw2dn.py). At zero bias (the parked islands) the simulated view's area
    capacitance is about 10 % below the card's, which is the only gap between the hand count and the extraction.
27. **BSIM4 at V_DS = 0 made C(s_k) depend on a rounding step.** A parked island's units sit at V_DS = 0, where
    the model picks source and drain by sign; C(s1) moved by about 2 fF between two otherwise equal runs.
    layout/ccount.py holds s_k 1 uV off d in both views.
28. **Magic saved the cell as "build/layout/recava_core", and the MIM generator left a boundary at the origin in
    the GDS.** Fix: the script saves from inside build/layout and removes that property.

29. **One mismatch draw of trim_mc stopped on an ngspice error.** At ss, sample 21 (`signoff run`), one of the
    64 readings printed "Error: 3.64603e+209, 2 out of range for ^ in line b.xdut.xbias.xrf3.x0.brbody": a direct
    Newton step from a cold start sent a node of the (slow-mode, unbiased) fast-path resistor to 1e209 V, and the
    kit's behavioural body of res_xhigh_po overflowed; ngspice then reached the point by gmin stepping, as every
    reading there does, but the run is void. Fix: `.option noopiter` in every deck the command benches write (go
    straight to gmin stepping). The same sample's 64 readings agree within 1 uV with and without it, and the deck
    ran in 10.9 s in place of 14.0 s.

30. **The fast-mode GBW at ss fell below its budget when vc fell.** The curvature repair (item 19) moved vc from
    0.28 to 0.26 V, and the fast-mode bias is vc / R, so the buffer's fast GBW at ss fell to 285 kHz (budget 300 kHz
    with 2.2 pF; `signoff run` of the clean clone). Fix: the fast-path resistor 4 x 58 um in place of 4 x 64 um
    (1.70 Mohm): 311 kHz at ss, 410 kHz at tt, phase margin 72.6 to 78.1 degrees; iq_fast 1.35 uA at tt (budget
    2.0 uA); kick 0.094 mV at ss (`signoff sim signoff/recava.toml buffer_loop kick supply --corner tt,ss,ff`).

31. **The code law's slope factor moves with temperature.** The architecture's model writes the code term as
    m·(kT/q)·ln(N/N_ref) with one m. On the extracted core at tt (a DC run of the core alone at codes 0 to 31 and
    0, 35 and 70 C, the first run of the model's bench), vc(code 31) − vc(code 0) was 1.29, 1.36 and 1.47 times
    U_T·ln(51/20): at a fixed temperature the logarithmic law holds within about 1 % from code 1 to 31, but its
    factor rises with temperature, because M3, the long diode beside M2, takes a share of the current that moves
    with temperature (item 19). One m leaves up to about 1.7 mV at the codes far from N_ref. Fix: the model's m is
    m0 + m1·(T − T0), both fitted from the core run; the fit's worst residual is 0.61 to 0.71 mV over three
    supplies, and the model's err_mv 0.30 / 0.44 / 0.36 mV at tt / ss / ff (`signoff sim signoff/recava.toml model
    --corner tt,ss,ff`, first run of bench model).

32. **The loop-margin measurement read an unstable buffer as 326 degrees.** While planting a fault (the Miller
    capacitor's stage-1 plate on d1 in place of o1), buffer_loop printed pm_deg = 326 and 320 (row met), while kick
    read 688 to 811 mV: the loop oscillated. recava.measure.loop_margin returned 180 + phase at the unity crossing
    with the phase taken as ngspice's continuous phase; that loop's phase had risen to about +146 degrees there.
    Fix: the phase is read against the low-frequency branch (whole turns of the first point removed) and the
    margin is given in (-180, 180]; the same loop now reads -30.7 to -39.7 degrees at tt, ss, ff (`signoff sim
    signoff/recava.toml buffer_loop --corner tt,ss,ff` on a copy with the fault), and the committed circuit's
    margins, all below 180, are unchanged (tests/test_measure.py::test_loop_margin_reads_a_rising_phase_as_a_negative_margin).

33. **A fault that design review R9 guards against could not be caught.** With the OTA's input labels swapped the
    fast loop latches (vr 0.086 V against vc 0.279 V at tt), and R9's rule made supply, startup and kick print no
    figure, so iq_fast, startup_fast and kick had no value. signoff counts a row with no value as an error, not as
    a fault caught (`signoff run signoff/recava.toml --only faults`: "no item of spec:iq_fast went from pass to
    fail"). Fix: R9's test is also a figure, loop_err_pct (abs(v(vr) - v(vc)) in % of v(vc) at the end of the
    supply bench's fast-mode record), judged by the project's row fast_regulation (<= 2 %) at every corner:
    0.89 / 0.66 / 0.96 % at tt / ss / ff, and 69 / 84 / 52 % with the fault (`signoff sim signoff/recava.toml
    supply --corner tt,ss,ff`). idd_na and t_ms are still not printed when the loop does not regulate.

34. **The units did not see the same diffusion edges (review D8), and no view carried the drawn stress.** Islands
    of 1 to 5 fingers put 0.29 um of diffusion beside an end finger and several pitches beside a centre one; with
    the kit's stress model (sa, sb) an end finger's V_th is about 22 mV above a centre finger's. Fix: one island
    outline for every unit, the kit's four-finger device [dummy, unit, unit, dummy] (layout/core.tcl); groups 0
    and 1, which have one unit an island, stand in [dummy, unit, dummy, dummy] with the unit where a two-unit
    island's unit stands. Every unit finger then has (sa, sb) = (1.08, 1.87) um or its mirror, set in the
    schematic (cells/recava_core_gen.py, UNIT_SAB). The dummies beside a unit's source have every terminal on the
    island's net (LVS drops them, no simulation feels them); the two in a one-unit island had drain and source on
    x and gate and body on s_k (V_DS = 0, no current; replaced in item 37 by one off dummy with its gate on vss),
    and LVS keeps them, so the schematic has them (M1D_*). The
    drawn stress moves vc by -3.8 mV at tt, code 00000 (234.0 against 237.8 mV with sa = sb = 0, `signoff sim
    signoff/core.toml core --corner tt,ss --schematic`), and tau at ss from 5.24 to 5.87 ms (less current). Magic's
    extraction writes no sa or sb, so the extracted core stands at the no-stress default: its vc reads 237.8 mV at
    tt, as the schematic with sa = sb = 0 does. Open: the extracted views do not carry the stress.
35. **Magic gives a net's undevice'd diffusion to one device terminal.** In the extracted core, the whole n+ of
    the deep n-well's n-tap ring (the kit's ring, about 85 um^2 and 460 um) and the lumped drain diffusion of x
    (about 40 um^2, 300 um) sat as the source area of one dummy of group 0 (x s0 x s0): an x-to-s0 junction of
    125 um^2 that the silicon does not have, 211 fF on C(s0) in `layout/ccount.py`. Fix: the deep n-well keeps its
    n-well ring but only one 3 um n-tap, at the tie, in place of the n-tap ring all round. (Closed in item 37,
    which found the mechanism: not a leftover but the node's whole diffusion.) Still open then: x's drain
    diffusion (40 um^2, 300 um) lands on that dummy, about 65 fF of C(s0) (139.7 fF held, extracted, ss, 0 C) and a
    junction from x into s0: at zero bias at code 00000 (s0 parked on x), reverse-biased by about 0.2 V when bit
    0 is on (its leakage there not yet measured). The islands' p-tap rings land on their own islands' shorted
    dummies (zero bias, no effect).
36. **The pairs' n-wells carried the supply ripple onto vc (design review E2).** Item 24's table: the buffer pair's
    gate over its n-well on vdd was 2.25 % of C(vc) x ripple, the OTA pair's 0.33 %, MXP's n-well 0.18 %. Fix: in
    each cell a well node nw, quiet at 1 kHz, for MP1, MP2 and MXP (recava_buf) and M1, M2 (recava_ota); ports
    unchanged. MWD, pfet W1 L0.5 with source on vdd and gate, drain and body on nw, is the wells' only DC path;
    MCW (buffer 4 x nfet W8 L8, about 2.1 pF; OTA nfet W4 L4, about 0.13 pF) holds nw to vss. nw's conductance
    is the wells' leakage over n U_T (fA at ss 0 C, 9 pA at ff 70 C, block runs), so nw carries 0.6 / 1.8 / 1.8 %
    of the supply ripple at 1 kHz in the buffer and 0.9 / 0.7 / 0.8 % in the OTA at tt / ss / ff. Shares after
    (`vccaps`, schematic core, slow mode, code 10000, tt / ss; before in brackets): buffer well 0.015 / 0.048 %
    (2.25 / 2.49), OTA well 0.003 / 0.003 % (0.33 / 0.36), MXP well 0.001 / 0.004 % (0.18 / 0.20); the buffer
    pair's source and drain fell too, 0.17 / 0.57 % (0.32 / 0.67), since the pair's body no longer moves its
    tail; sum 9.8 / 2.2 % (12.6 / 5.4). DC: nw sits 0.156 / 0.176 / 0.175 V under vdd in the buffer and 0.068 /
    0.161 / 0.023 V in the OTA (`vccaps`, slow); the pair's source is 0.67 / 0.51 / 0.79 V below nw in slow mode
    and 0.52 / 0.31 / 0.72 V in fast mode, the OTA's cs at least 0.57 V (block runs). Tried first:
    - MWD as the suggested diode, pfet W0.42 L1 with its body on vdd: 0.28 V drop, ripple as good, but on the
      10 us supply ramp nw reached only 0.55 V at ss 0 C (the narrow pfet's threshold, 1.07 V cold) and crept up
      over milliseconds: the pair's source junction was forward by up to 0.50 V and stayed forward 3 ms in fast
      mode. lvt diodes and a native follower came up fast but leak at ff 70 C (nw ripple 0.12 to 0.93); a junction
      diode (pd2nw) came up fast but the kit's card carries the same series resistance over area that broke
      item 3. With MWD's body on nw its source junction conducts alongside the channel: nw reaches 0.91 V at
      the end of the ramp at ss 0 C, and the pair's junction is forward only during the ramp (until 6.7 to
      10.7 us; at most 0.08 V past 10 us at ss; junction current at most 4 pA at ss, 1.6 nA at ff fast, for a few
      us; block runs of the startup deck). MWD's source is p+ on vdd in the pair's well at 0.16 to 0.18 V forward:
      the vertical PNP it forms carries no more than the wells' leakage times its gain (pA).
    - Edge charge (`edge`, tt / ss / ff): rise -0.032 / +0.044 / +0.042 fC, fall +0.020 / -0.093 / -0.090 fC
      (before -0.085 / -0.082 / +0.019 and +0.080 / +0.037 / -0.060); MXN and MXP unchanged. The pair's junctions
      step nw by a few mV at an edge and vc sees that through the gate-over-well capacitance; MCW is sized for it.
    - Rows (`signoff sim ... --corner tt,ss,ff --schematic`, before -> after, worst corner): kick 0.111 -> 0.067 mV
      (ss), buffer_pm_slow 74.9 -> 75.0 deg, buffer_pm_fast 72.6 -> 72.6 deg, fast_loop_pm 90.2 deg (ff),
      startup_slow 14.8 -> 14.2 ms, startup_fast 14.3 -> 13.7 ms (ss, 0 C), mode_fall 0.46 -> 0.46 %, mode_rise
      3.88 -> 3.84 %, wake 10.8 -> 11.1 us, fast_regulation 0.96 %, function 0.041 -> 0.021 %; iq 11.9 nA and
      1.35 uA at tt unchanged.
    - psrr_1k 20.1 / 32.0 / 32.3 -> 21.9 / 27.2 / 33.2 dB at tt / ss / ff. At tt the d side (7.9 %) still rules vc.
      At ss vc's ripple fell from 0.051 to 0.019 of the supply, yet vref's rose: the buffer's own supply error
      (vref - vc at 1 kHz, its loop gain below one there in slow mode at ss, 0 C) is 0.057 to 0.069 of the supply
      and partly cancelled vc's ripple before. The buffer's own rejection in slow mode is a path of its own, not in
      item 24's table: psrr_1k at ss stays near 27 dB whatever vc does until it has its lever.
37. **A dummy with its drain and its source on x took all of x's n-diffusion as a junction into group 0's
    p-well.** The extracted core gave one off dummy of group 0 (x s0 x s0) as = 40.147 um^2, ps = 299.52 um, and
    bent the trim law: bit 0 read 3.57 LSB at tt, 6.05 at ss (`signoff sim signoff/recava.toml trim`). Cause:
    the 40.147 um^2 is not a leftover but the sum of every n+ shape on x (the 24 two-unit islands' drain strips
    27.84, the one-unit islands' three x strips 10.44, the MQ_k drains 0.61, the deep n-well's n-tap 1.26; flat.ext,
    node x, class ndiff). Magic writes per-terminal area and perimeter on each device, but for a device whose drain
    and source are one node it writes the merged terminal once and the other with no area; ext2spice then falls
    back to the node's total for that terminal, once per node, on whichever such device it meets first (the
    node's other terminals keep their own areas: the total is counted twice). On vc, s_k and vss that device is a
    shorted dummy whose every terminal is on the net (zero bias); on x the only such devices were the off dummies
    of the one-unit islands, bodies s0 and s1. Fix (layout/core.tcl, cells/recava_core_gen.py): a one-unit island
    keeps the same strips as a two-unit one, e2 alone on x and e0, e1, e3, e4 on s_k; the dummy in the twin's place
    (drain e2 = x, source s_k) has its gate on vss, off at V_GS = -V(s_k) (4e-4 of a unit's current at 0 C, 2e-3 at
    70 C, tt), and the end dummy is shorted on s_k. No device has both diffusion terminals on x, x's total goes
    nowhere, and the off dummy's x junction is its real half strip. The unit's strips and (sa, sb) are unchanged;
    the schematic's M1D_g{0,1}_*_twin are x vss s_k s_k (the end dummies, shorted, left it). Extracted trim
    (bit0..bit4 in LSB): tt 3.57 1.68 3.68 7.36 14.72 -> 0.94 2.06 4.00 8.01 15.99; ss 6.05 1.25 3.36 6.76 13.58
    -> 0.95 2.10 3.99 8.00 15.97; ff 2.27 1.87 3.84 7.68 15.34 -> 0.94 2.04 4.01 8.01 16.00; the schematic now
    reads 0.99 2.15 3.98 7.97 15.92 at tt (1.17 2.49 3.90 7.82 15.62 before, when its dummies carried both as and
    ad on x, junctions into s_k). Codes (16, 26, 8), out27 (258.2, 261.6, 255.0 mV) and line as before; tempco at
    ss 32.3 -> 30.6 ppm/C (out27_dev moves only with its reference, the schematic's 253.4 -> 254.3 mV). C(s0)
    held at ss, 0 C: 139.7 -> 73.2 fF; C(vc) (bench core, ss): 602.5 -> 605.2 fF, tau 5.87 -> 5.90 ms (the off
    gates' vss wires and overlap). Rule: no device with drain and source on one net unless its body is that net.
38. **The core's drain followed the supply (design review D11, E1, E3): line regulation 3.2 to 4.2 %/V.** M1's
    drains sat on d, which the shield MS holds about 0.7 V under vdd, so d moved one for one with the supply and
    M1 (L 0.5) turned its drain-induced barrier lowering into 9.6 mV of vc per volt. Fix (attempt 1 at both stretch
    rows): a native cascode MC (nfet_03v3_nvt W1 L0.9, the kit's longest native) between d and M1's drains, gate
    on vc. At the core's picoamps its V_GS is about -0.25 V, so its source x, which carries every M1 drain, the
    park side of every off group and the deep n-well (a core port, design review E3: parked on d, an off unit would
    turn on against x), sits 0.19 to 0.24 V above vc whatever d does. Cost, the schematic core alone at code 00000
    / 11111 (a one-off operating-point run of the core with MC in place and with MC replaced by a short from d to x,
    the earlier wiring; vdd and temperature of each corner): M1's V_DS 0.230 / 0.201 V in place of 0.85 / 0.79 V
    at tt (ss 0.216 / 0.190, ff 0.242 / 0.208); the core current 43.4 / 109.0 pA in place of 55.5 / 138.4 pA at
    tt (-21 to -22 %; -20 % at ss, -22 % at ff); vc -8.4 / -8.6 mV at tt, -6.8 / -6.7 at ss, -11.4 / -12.3 at ff. The zero-TC
    codes moved up with it (item 41 brought them back to mid-range). Line regulation after it (`signoff run`,
    extracted core, trim bench): 0.153 / 0.159 / 0.169 %/V at tt / ss / ff, against the design target of 1 %/V
    and the stretch row's 3 %/V: **met**. MC at L 0.5 gave 10 % more current (start-up at ss 14.2 in place of
    15.2 ms, schematic) at the same line regulation, but put the zero-TC code at ff two codes lower, under the
    spare codes that the trim range needs (with 20 fixed units): L 0.9 kept, the trim range gives way to nothing,
    start-up gives way (below).
    - Start-up lift (E1). vc's lift on the supply ramp had been its capacitance to d (the islands and drains, about
      120 fF); with both on x, vc would start near 0.1 V and charge from below at picoamps. In its place CPOR (MIM
      3 x 3, vdd to por), MPU (g5v0d10v5 0.42/0.5, vdd to vc, gate por) and MK (lvt 4/0.5, por to vss, gate vc):
      on the ramp CPOR carries por up and MPU pulls vc up until MK, turning on with vc, sinks CPOR's current. vc
      peaks at 386 / 381 / 369 mV 42 / 32 / 26 us into the ramp (ss / tt / ff, 0 C, code 00000) and settles from
      above, never below its final 239.0 / 242.9 / 247.2 mV (startup bench records of the `signoff run`). Once
      settled MK holds por at vss: MPU sits at V_GS = -V(vc), its leakage from vdd 0.0002 / 0.008 / 0.076 pA at
      0 / 35 / 70 C (tt, code 15, bench `currents`, `make review`), and por carries 0.13 % of the supply's ripple
      (bench `vccaps`, tt), onto vc only through MPU's 0.13 fF of gate overlap. Its capacitance on vc is 7.3 fF
      (MK's gate, MPU's source; `python3 layout/ccount.py ss 0`). It sees no mode edge: mode reaches no node of it.
    - The trim switches MN_k at L 0.15 in place of L 1 (design review E2): the on switch's channel couples vc to its
      trim pin, which is at the supply; at L 0.15 that path is 0.06 % of C(vc) x ripple at tt (0.42 % in item 24's
      table; bench `vccaps`); the switches' currents into vc are -0.004 / -0.025 / -0.93 pA at 0 / 35 / 70 C against
      11 / 122 / 808 pA of M1 channel current (bench `currents`, tt, code 15, `make review`).
    - Start-up at ss, 0 C, code 00000 (the first run of each attempt): 17.7 ms (startup_slow; 17.1 ms fast mode)
      against the project's target of 15 ms and the row's 20 ms. C(vc) is 666 fF there as bench tau counts it
      (core alone, `signoff run signoff/core.toml`: tau 5.58 ms), M2's gate two thirds of it; the cascode took a
      fifth of the current. Where the 15 ms target meets the trim range's spare codes at ff, the trim range wins:
      more fixed units would speed start-up but push ff's code below its spare codes, a shorter MC the same. The
      target stays missed, in signoff/pending (budget_startup).
39. **A long sampling burst seemed to pump vc by 0.25 mV (design review D2).** The first run of bench `burst` (300
    kicks, 3 ms at 100 kS/s, ss, schematic core) read vref 0.31 mV low after the burst and still falling, and vc
    fell by about 1.2 uV a kick. The same deck with the gate never closed (`--at kicks=0`) showed only the mode
    edge's tail recovering (-0.15 to -0.06 mV). Cause: ngspice's default reltol (1e-3). vc moves by microvolts a
    kick and its charge leaves at picoamps; at 1e-3 the solver's tolerance on each step of a kick's 2 us transient
    is larger than that, and 300 kicks piled up the error: a 5 ns step at 1e-3 gave a third answer (vc frozen).
    At reltol 1e-5 and 1e-6 the kicks leave vc where the record with no kick has it, and 1e-6 gives the same vc
    with 20 ns and 5 ns steps within 0.2 uV over 30 kicks (1e-5: 3 uV). Fix: benches/burst.sp sets reltol 1e-6;
    the kicks then move vc by -1.5 uV over the whole burst at ss. The kick bench still runs at 1e-3: its six kicks
    carry about the same false -1.2 uV each, under 0.01 mV against its 0.5 mV limit.

40. **Supply rejection at 1 kHz: three attempts, psrr_1k still missed at tt (design review D11, E2).** The stretch
    row asks >= 40 dB in slow mode at every corner; the project's target is the same. Before: 20.6 / 31.9 / 29.9 dB
    at tt / ss / ff (`signoff run`, extracted core).
    - Attempt 1, the cascode (item 38): d's third of the ripple no longer reaches vc through the drains and the
      wells (they face x, which follows vc through MC). psrr_1k 25.7 / 35.1 / 43.5 dB (schematic core).
    - Attempt 2, the pairs' n-wells on quiet nodes (item 36) with the cascode: 32.3 / 27.8 / 47.0 dB (extracted
      core). At ss the buffer's own supply error ruled: pb, the bias of every PMOS current source in the buffer,
      lagged vdd at 1 kHz (0.34 of the ripple on pb, 0.66 in every V_SG), because the leakage floor MNF (88
      lvt W20 L0.5) hung about 1 pF of drain junction and overlap on pb, against a diode of nanoamps.
    - Attempt 3, a native cascode MCB in the bias (nfet_03v3_nvt, gate vss) between MNF and pb, so that MNF's
      capacitance sits on yb (0.3 to 0.45 V) and pb follows vdd through the PMOS gates on it. W1 L0.9: 32.3 /
      46.6 / 47.0 dB but iq_slow 8.2 nA and the mode-rise charge -0.182 fC at tt (edge budget 0.15); W4 L0.5:
      32.4 / 49.0 / 47.0 dB, iq_slow 9.4 nA, rise -0.156 fC; with MXN narrowed to W 14.6 the edges held but the
      mode rows did not: mode_fall 1.01 to 1.25 % (row 1 %) and mode_rise 5.90 to 6.32 % (row 5 %) at tt, ss,
      ff (`signoff sim ... system`). The same deck with MCB shorted and MXN at W 15.4 gave 0.43 to 0.49 % and 3.33 to 3.93 %: pb
      without MNF's picofarad moved too fast at the edges. Fix kept: CPB, a MIM of 22 x 22 um (about 1 pF) from pb
      to vdd, gives pb its capacitance back for the edges (an edge sees vdd and vss alike) and to vdd, so that pb
      still follows the supply at 1 kHz; MXN back at W 15.4. (An ideal 1.5 pF gave the rise 2.2 to 4.4 %, 1 pF 3.4
      to 4.2 %: 1 pF kept.) `signoff run`, extracted core: psrr_1k **32.5 / 46.7 / 47.1 dB**; mode_fall 0.45 to
      0.54 %, mode_rise 3.65 to 3.96 %, wake 5.8 to 11.2 us, kick <= 0.052 mV, iq_slow 9.45 nA (MNF's drains now
      sit at 0.3 to 0.45 V, where its drain-induced leakage is lower: slow-mode bias and current fall with it),
      edge charge -0.088 / +0.072, +0.013 / -0.080, -0.002 / -0.040 fC (rise / fall at tt / ss / ff, bench edge,
      `make review`). Cost: startup_slow at ss +0.7 ms (18.4 against 17.65 ms with 20 fixed units; pb starts at vdd on the
      ramp and waits for the floor's current), 484 um^2 of MIM in the bias.
    - psrr_1k at the other codes (`signoff sim signoff/recava.toml psrr --corner tt,ss,ff --at code=0,16,31`):
      31.8 / 32.5 / 34.3 dB at tt, 46.7 / 46.7 / 51.1 at ss, 45.1 / 47.1 / 47.4 at ff (codes 0 / 16 / 31).
    - What is left at tt (`vccaps`, schematic core, code 10000, slow mode): vc carries 2.2 % of the supply (3.1 %
      at ss, 0.37 % at ff), and the sum of the paths is 1.55 % of C(vc) x ripple at tt: MXN/MXP's channel ends on
      pb 1.08 % (pb now carries 0.99 of the ripple: CPB does what it was for, and MX's 10.8 fF of gate to pb
      carries it onto vc), the islands and drains against x 0.37 %, trim4's on switch 0.06 %, the buffer pair's
      source and drain 0.03 %. The row stays missed at tt with its best figure, 32.5 dB, and is listed as a miss;
      the next lever, not taken: MXN/MXP's channel ends on a node that takes pb's step at a mode edge but not its
      ripple (pb's step through a high-pass from mode, referred to vss).
    - After the mode rise's repair (item 43), `signoff run`: 32.6 / 48.9 / 47.1 dB; codes 0 / 16 / 31 at tt 31.8 / 32.6 /
      34.4 dB, at ss 49.1 / 48.9 / 53.3, at ff 45.1 / 47.1 / 47.4 (`signoff sim ... psrr --at code=0,16,31`).
41. **The zero-TC codes sat high after the cascode, and ss ran out of spare codes.** With 20 fixed units the trim
    bench read codes 16 / 26 / 8 at tt / ss / ff (extracted core) and 18 / 27 / 9 with the drawn stress (design
    review D8, `--at stress=1`); 40 mismatch draws at ss spread the code by sigma 1.04, so ss's +3 sigma reached
    code 30.1: 0.9 codes to spare where the budget asks 2. Fix: 22 fixed units, the two new ones in one-unit islands
    [dummy, unit, off dummy, dummy] beside the centre of each row (row B stays row A turned; every unit keeps the
    same sa and sb), so that a code moves the count by the same unit as before and the codes fall by two: 14 / 24 /
    6, and 16 / 25 / 7 with the drawn stress. trim_mc at ss (40 draws, `signoff run`): codes 22 to 26, sigma 1.02;
    spare codes after 3 sigma: ss 3.9 (2.9 with the stress), ff 2.9 (3.9 with the stress): **met**. Start-up at
    ss, code 00000, 18.4 -> 17.7 ms. After item 43 (`make datasheet-runs`, trim_mc at ss): codes 21 to 26, sigma 1.10;
    spare codes ss 3.7 (2.7 with the stress), ff 2.7 (3.7). The model's n0 and nref (22, 38), the trim bench's fixed count and the
    vc_code0 window (237.2 mV typical schematic, 214 to 260 mV) follow.
    - Magic's DRC then flagged five nwell.4 errors ("All nwells must contain metal-connected N+ taps") at the deep
      n-well's right end, 100 um from its only tie. The check floods from a tap only within the area it checks at a
      time: the longer array put the right end past it. Fix: three ties (left end, middle, right end), each an
      n-tap on the well ring's bottom side with m1 down to the bank's x track; DRC clean, LVS match (`signoff run
      signoff/core.toml`). The well-tie fault (tests/faults/dnwell_tie_removed.patch) removes the tie's contact
      row in the procedure that draws all three, and `make layout` still stops on it (tests/test_layout.py).

42. **Bench burst's operating points did not converge at reltol 1e-6.** `make burst` on this landing's circuit (ss)
    stopped at its first step: the fast-mode operating point read vc 0.440 V, vref 0.030 V, vr 0 (the post refuses
    a fast loop that does not regulate). ngspice's log says why: dynamic gmin stepping, true gmin stepping and
    source stepping all failed, and the values printed were the last failed iterate (the supply current there
    reads +186 nA, into the source). At the default reltol and at 1e-4 both the slow and the fast operating point
    converge (vc 0.2554 V, vref 0.2558 V); at 1e-5 the slow one converges and the fast one does not; at 1e-6
    neither, on the extracted and on the schematic core, and with MCB, CPB or both taken out of the bias. With
    reltol 1e-6, vntol 1e-5 converges and vntol 2e-6 or 3e-6 does not; noopiter, gminsteps = 0, itl1 = 500,
    srcsteps and .nodeset on a few nodes did not help. Fix (benches/burst.sp): the fast-mode reference is solved
    at the default reltol, as the kick bench solves it, then `option reltol=1e-5` and the transient, whose first
    point is the slow-mode operating point. Item 39 found 1e-5 within 3 uV of 1e-6 over 30 kicks. The burst then
    reads +0.023 mV at the first kick, +0.007 mV at the last (ss, extracted core); with the gate never closed the
    record drifts -0.009 mV (the mode edge's tail), so the kicks move vref by -0.007 mV over 300 kicks.

43. **The mode rise, resolved, swung 5.6 / 6.3 / 4.4 % (design review D1, E4).** With 20 ns steps for 30 us after
    each edge (benches/system.sp: a breakpoint source per edge, Gear; recava.post refuses fewer than 10 points a
    microsecond there) the system bench read rise_dev_pct 5.61 / 6.27 / 4.38 % at tt / ss / ff on this circuit,
    where the 1 us record had read 3.65 / 3.96 / 3.66 (`signoff sim signoff/recava.toml system --corner
    tt,ss,ff`). Read at ss (the system deck with the buffer's and bias's nodes saved): in slow mode the OTA's
    inputs sat at vc and vr = 0, so g railed at 0.60 V; 50 ns after the rise the follower put vr at 0.469 V, 1.8
    times its target, and pb's current with it. That was the review's cause, and the repair for it: in slow mode
    the OTA's inverting gate fb is its own output (MSS), in fast mode vr (MSF), so the OTA follows vc and g waits
    at vc, 70 mV under its fast level, in place of railing (recava_ota, new port mode; nothing tied to vc or vr, no
    current through R in slow mode). vr then starts at 0.214 V (83 %) and rises with the loop. Rise (block decks
    of the system bench, 20 ns): 3.86 / 6.65 / 2.54 %: tt and ff were the follower's overshoot; ss was not.
    - At ss the swing was the buffer's own: when its tail current stepped from 40 pA to 44 nA in under 1 us, MP2's
      share charged d1 (the two L8 mirror gates) while MP1's charged o1, which carries one such gate (MND1): o1
      ran 0.25 V ahead of d1, MN3 pulled vref down (-16 mV at 2.6 us) just after the load, delayed 1 us by RL, had
      lifted it (+13.5 mV at 2.0 us). Tried there (ss, the same decks): the bias switch's gate behind an RC of 1
      or 3 us (the same swing, later: 6.3 to 6.7 %); the tail on a delayed line of its own like the load, with
      MXN/MXP on it (6.6 to 7.0 %); RL at 2 x and 0.5 x (the peak or the dip grows: 6.7, 8.0 %); a second full
      mirror copy on o1 (the dip gone, the peak +22 mV: 8.7 %; with RL at 2 x, 3.5 % but the fall's bump 1.33 %).
    - Kept: half a copy more on o1 (MND2, W1 L8) and RL at 4 x 180 um, with the OTA's slow-mode follower. `signoff
      sim ... system --corner tt,ss,ff`, extracted core, resolved: rise **3.55 / 3.78 / 3.79 %**, fall 0.74 / 0.52 /
      0.88 %, wake 6.3 / 8.7 / 4.3 us. Other rows (`signoff sim ... supply kick buffer_loop fast_loop startup psrr
      edge --corner tt,ss,ff`): iq_slow 9.45 nA at tt (+0.004 nA: the OTA was biased in slow mode already, the
      switches and the inverter are static), kick 0.057 / 0.004 / 0.0004 mV, buffer phase margin 73.4 to 81.0 deg
      slow and 70.8 to 76.7 deg fast, fast loop 90.3 to 90.8 deg, startup_slow 17.7 ms at ss, edge charge -0.093 /
      +0.099, +0.007 / -0.054, +0.016 / -0.024 fC (rise / fall), psrr_1k 32.6 / 48.9 / 47.1 dB. Cost: 480 um more
      of xhigh_po (RL), one W1 L8 NMOS, four minimum devices in the OTA.
    - The crossings (`signoff sim signoff/crossings/crossings.toml system edge kick`): rise 4.26 % (ss cold), 3.63
      % (ff hot, 1.62 V), **5.27 %** (ss, R and C low), 2.69 % (ff, R and C high); fall 0.70 / 0.86 / 0.97 / 0.57
      %; wake 5.2 to 7.6 us. At ss with R and C low the swing is +11.9 / -13.5 mV. Three attempts there: RL 4 x 210
      um (5.30 %), 4 x 240 um (5.38 %), 4 x 240 um with MND2 at W1.2 (4.85 %, but the fall's bump 1.23 % and 0.98 %
      at ff). The crossing stays missed by 0.27 % with its best kept figure, listed in signoff/pending
      (crossing_mode_rise); the locked corners hold with 1.2 % to spare.

44. **The model gave a reference with no supply, sourced any current, and its defaults were not the typical card
    (design review D3, D5, D6, D7).** Fixes in model/recava.va, recava/model_fit.py and recava/bench_model.py: a
    supply-valid step s = (1 + tanh((vdd - vdo)/vdw + atanh 0.98))/2 per mode, placed from a supply run of the
    whole IP (code 10000, vdd swept down in 10 mV steps) so that the model's vref leaves 1 % and 10 % of its value
    where the IP's does (drop-out at tt 0.85 V slow, 0.82 V fast), and a smooth minimum that keeps the target under
    vdd (at vdd = 0 the model reads under 1 nV); the output drives vref through a logistic current limit from
    -isnk to +isrc whose slope at zero load is 1/rout; isrc, isnk, rout and tau each follow exp(ea/k (1/T0 - 1/T)),
    fitted from a load run and AC runs of the buffer with its bias and fast loop at 0 and 70 C, 27 C held out
    (within 0.4 to 4.3 %). Start-up, supply loss in time and the supply current are not modelled; the header says
    so. The defaults are the typical card, model/recava_tt.card (`make model-card`; tests/test_model_card.py), and
    tests/test_model_compiled.py compiles the model and reads rout and tau per mode from a DC load and a mode step;
    four deliberate test bugs (tests/faults/model_*.patch: rout or tau swapped between the modes, rout_s doubled,
    tau_f halved) each fail it. The comparison with the whole IP now includes 0 and 70 C (72 points): err_mv 0.309
    / 0.355 / 0.322 mV at tt / ss / ff (`signoff run`); trim_bits_crossed still reads 9.1 to 10.2 mV. Met on the way:
    - A fixed rout under temperature-dependent limits put the model's 0.5 mV load range at 8.8 nA against the
      transistors' 50.6 nA at 70 C: the closed-loop rout goes as 1/I of the output stage (slow mode about 290 k, 52 k
      and 6 k at 0, 27 and 70 C, tt), so rout, and then tau (180, 30, 3 us), got the limits' law.
    - ngspice's echo of `$&` prints six digits, 1 uV against a 40 uV span for rout: differences are taken inside
      ngspice. A `let` of the op plot is lost once a dc makes a new plot: values are carried as `set` strings.
    - Under signoff's compatibility mode every DC sweep point starts with gmin stepping (0.14 s a point): the fit
      uses three short forced sweeps. The model bench takes about 80 s at tt in place of 16 s.
    - Open: the limits do not fall with the supply; vref has no junction clamp, so a DC current load past the
      source limit drives the model's vref far below vss; the fast-mode sink range reads 11 to 17 % high.
45. **vref's DC load range (design review D4, E5), and a phase margin lost at the slow-mode source limit.** Bench
    `load` (benches/load.sp, recava.post load; `make load`): the whole IP at code 10000 with a load ramped
    exponentially from 1 pA to 100 uA at 0.05 decade a second each way, checked against a ramp at twice the speed
    (no figure when the two differ by more than 1 %); the figure is the largest current at which vref - vc moves
    0.5 mV from its unloaded level; rout from a transfer function at zero load. A DC sweep would have been the
    plain method, but under signoff's compatibility mode no sweep point converges from the one before, and at 0 C
    the sweep aborts ("Timestep too small"); removing either the buffer's xhigh_po resistors or its well node nw
    restores it. reltol 1e-5 failed 2 of 12 operating points (as item 42 found), so the bench runs at 1e-4 and reads
    vref - vc (the same to 0.05 uV from 1e-3 to 1e-5). Against a DC sweep at tt, 27 C: 5.24 / 20.13 / 609 / 1389 nA
    (slow source, slow sink, fast source, fast sink) against 5.23 / 20.11 / 609 / 1389 nA from a ramp at 0.2 decade a
    second (runs on the circuit before item 43, which leaves the DC output stage as it was).
    - Re-run at ss at each temperature's limit (`make load`, on this landing's circuit): kick 0.010 / 0.134 mV at 0 C
      (source / sink), 0.113 mV at 70 C (source); the buffer's phase margin at the slow-mode source limit, 0 C, is
      **41.2 deg**, below the 45 deg of row buffer_pm_slow (81.0 deg unloaded), and 52.6 deg at 70 C; 69.0 / 63.8 /
      56.7 deg at 0.20 / 0.25 / 0.30 nA drawn (`signoff sim signoff/recava.toml buffer_loop --corner ss --at temp=0
      --at fast=0 --at iload=2e-10,2.5e-10,3e-10`). Likely cause (not isolated by a run): the drawn current comes
      out of the output NMOS's bias, its gm falls and the output pole moves down. Open: the datasheet states the
      slow-mode source limit at 0.30 nA (ss, 0 C), where the margin is 56.7 deg, and signoff/pending holds the
      failure (load_pm_slow_source).

46. **The slow-mode source limit's phase margin: four attempts, none kept (design review E5; signoff/pending,
    load_pm_slow_source).** Cause, read at the limit (ss, 0 C, slow mode, 0.370 nA drawn; the operating point of a
    copy of `signoff sim signoff/recava.toml buffer_loop --corner ss --at temp=0 --at fast=0 --at iload=3.7e-10`'s
    run folder with MN3's and MLS's currents printed): the drawn current comes out of MN3, whose current falls from
    0.478 nA unloaded to 0.108 nA, below MLS's fixed 0.119 nA (MLY's six units). 1/gm of MLS is the nulling resistor
    in series with Cc, and the zero it makes, gm3 gm_MLS / (Cc (gm3 - gm_MLS)), runs from the left half-plane to
    infinity and into the right half-plane as gm3 falls through gm_MLS: the margin falls from 81.0 deg unloaded to
    56.7 deg at 0.30 nA and 41.2 deg at 0.37 nA. Item 45's guess (the output pole alone) was half of it. Attempts,
    each judged first on the load run and the loop at that run's own limit (copies of the run folders of `signoff sim
    signoff/recava.toml load --corner ss --at temp=0 --at fast=0` and of buffer_loop, the buffer's netlist edited,
    re-run by ngspice with signoff's start-up file), then on the system bench (copies of the folders of `signoff sim
    ... system --corner tt,ss,ff` and of the crossing ss with R and C low):
    - ML 18 -> 24 units, MN3 W 3 -> 3.75 (zero systematic offset), RL 4 x 144 um (the same RC with 30 gates on pbl):
      limit 0.460 nA, **48.3 deg** there (84.7 unloaded); but rise_dev 5.24 % at ss (+13.4 mV 4.0 us after the rise).
    - The same with RL left at 4 x 180 um, run through `signoff sim signoff/recava.toml system buffer_loop kick supply
      edge psrr --corner tt,ss,ff` and `signoff sim signoff/crossings/crossings.toml system --corner
      x_ss_cold,x_ff_hot_low,x_ss_rc_low,x_ff_rc_high` on the edited schematic: 48.3 deg at the limit; rise 4.31 / 3.98
      / 4.36 %, fall 0.75 / 0.51 / 0.90 %, wake 6.6 / 8.9 / 4.6 us, buffer margins 77.6 to 84.7 deg slow and 75.3 to
      80.7 deg fast, kick 0.056 / 0.008 / 0.0004 mV, every row at tt, ss, ff met; but iq_slow 11.17 nA at tt (9.45
      before, +18 %) and iq_fast 1563 nA (1319), and at the crossings rise 4.87 / 4.19 / **5.96** / 3.09 % and fall
      0.70 / 0.87 / **1.07** / 0.60 %: a second row missed at the crossing ss with R and C low. RL 4 x 220 um: rise 4.18
      % at ss.
    - MLS's current halved so that the zero stays left for longer, with MN3's current kept: ML 21 + MLY 3, MLS W 0.42
      L 1.12 (MN3's density): limit 0.371 nA, 53.9 deg, no current spent; but rise 6.21 / 8.12 / 5.05 % and fall 1.09
      / 0.88 / 1.22 % (tt / ss / ff): with half the current, ls no longer follows o1 at a mode edge (MLS W 0.75 L 2:
      52.9 deg, rise 5.37 / 6.29 / 4.87 %, fall 1.14 / 1.04 / 1.27 %).
    - ML 21, MN3 W 3.375 (halfway): limit 0.415 nA, 44.9 deg; rise 3.93 / 3.81 / 4.09 %, 5.63 % at the crossing
      (5.27 % with the committed buffer, re-run the same way).
    Kept: the committed buffer. The one attempt that met 45 deg spends 18 % more slow-mode current on every part, all
    the time, to lift a limit that only a DC load of a third of a nanoamp at ss and 0 C reaches, and adds a missed row
    at a crossing; the pin table's slow-mode source limit stays 0.30 nA, where the margin is 56.7 deg. The lever left
    is a nulling resistor that follows MN3's current, not MLY's (MLS fed from a copy of MN3's current), which moves the
    mode edges that items 22 and 43 balanced; it waits for the sample-and-hold, which changes the buffer's output (a hold switch between it and vref).

47. **The model recovered from a kick 20 times faster than the part, and had no operating point past a current
    limit (design review G4, G5).** Cause of G4: node x followed the target with tau and drove vref through the
    logistic limit, so the model never saw vref's error: the 200 fF kick's charge (52 fC) came back at the source
    limit's slew (0.96 uA, 53 ns at tt) where the transistors take 1.1 us. The transistors' kick (`signoff sim
    signoff/recava.toml kick --corner tt`, read by recava.post.kick_recovery) is a two-pole response: 22.77 mV down,
    back through zero at 0.25 us, 4.2 mV over at 0.5 us, within 0.5 mV after 1.135 us. Fix in model/recava.va: an
    error integrator y (tau_i dy/dt = (vt - vref) - k (y - vt)) drives an output stage gout through the same limit;
    with C on vref the loop is 1/(1 + s (tau + rout C) + s^2 tau C/gout), the DC curve is the load run's logistic
    (rout, isrc, isnk keep their meaning) and with nothing on vref the output follows vt with tau. tau and gout come
    from the two-pole fit of the buffer's closed loop with its 2 pF (the -3 dB and -90 degree frequencies, the load's
    capacitance measured in the same run), each with its law from 0 and 70 C (27 C held out within 0.2 to 3.3 %).
    A Python integration of these equations with tt's figures gave 1.07 us before any ngspice run; bench `model` now
    runs benches/kick.sp itself with the transistors and with the model: back within 0.5 mV after 1.135 / 1.098 us
    (tt), 1.473 / 1.393 us (ss), 0.784 / 0.803 us (ff), dips 22.8 / 23.3, 22.8 / 23.2, 23.4 / 24.0 mV. Cause of G5:
    past a limit the saturated tanh left vref no conductance. Fix: diodes from vss and to vdd on vref (1 fA, n = 1)
    and 10 pS toward vt: twice a limit puts vref 0.41 / 0.53 V below vss and 0.64 / 0.65 V above vdd (slow / fast;
    without the diodes -694 V, -96 kV and millions of volts). The supply current: the sourced current now comes from
    vdd, and iq per mode (code 11111, 0 and 70 C, 27 C held out within 0.5 to 4.3 %) from vdd to vss. Met on the way:
    - tau changed meaning: it was 1/(2 pi f-3dB) with 2 pF (0.289 us fast at tt); a two-pole loop's -3 dB is not its
      first-order term, which is now tau (0.374 us).
    - The first two-pole fit took -3 dB as half power (-3.01 dB); the bench measures the gain at -3.00 dB. The
      known-answer test (tests/test_model_fit.py) read tau 0.14 % off; model_fit.two_pole now solves at 10^0.3.
    - The planted bug that swaps rout between the modes now also moves the kick: rout enters the loop, and under the
      swap gout * rout is 1.07, which turns the integrator's leak negative. Its expected figures now include the kick.
    - Outside 0 to 70 C the model is an extrapolation: +9.1 mV at -40 C and -9.0 mV at 125 C against the
      transistors at tt (+9.7 / -13.1 mV at ss, +7.7 / -5.5 mV at ff; bench model's record). The header and the
      datasheet state the range.
    - The fast-mode supply current's law reads 1.7 to 4.3 % high at 27 C, and the model's iq does not follow the code:
      at code 00000 the IP draws 11 % less in fast mode (1.18 against 1.32 uA, tt, 27 C; 0.7 % less in slow mode).
    - tests/test_model_compiled.py checks the compiled model's kick against the card's equations (within 15 %) and
      against the transistors' time recorded in the card by `make model-card` (within a factor of 2); the
      planted bug model_output_stiff.patch (the old slew: 0.089 us against 1.135 us) fails both.
    - Open: the fast-mode sink range still reads 11 to 17 % high (item 44); the limits do not fall with the supply.

48. **Trim writes threw vref 15 % high and took 22 ms to settle within 0.1 % at ss, 0 C (design review G1); three
    attempts, the 10 ms target still missed.** Cause: an off group's units had their source, gate and wells (s_k) parked on
    x, 0.21 to 0.25 V above vc, so that they carried no current (V_DS = 0); writing a 1 connected s_k to vc and
    dumped C(s_k) x 0.25 V onto it, and x, coupled to the wells through the deep n-well, dragged vc further while
    MC recharged it.
    - Bench: benches/codestep.sp runs two whole IPs in slow mode with 2 pF on vref: one written 01111 -> 10000 at
      1 ms and back at 61 ms (one LSB that swaps every group), the other 00000 -> 11111 and back; trim pins through
      1 kohm with 2 ns edges; 20 ns steps for 60 us around each write, at most 1 us elsewhere, Gear, reltol 1e-4
      (at 1e-3 the record came to rest up to 43 uV from the operating point at ss, against a 0.02 % band of about
      50 uV). Each code's level is the DC operating point at that code. recava.post codestep prints, per write, the
      excursion beyond the span of the two levels (% of the new one) and the times to stay within 0.1 % and 0.02 %
      of the level the record comes to rest at; it refuses a record that still moves over the window's last 5 ms
      or rests more than one 0.02 % band from the operating point (at ss, 0 C the transient rests up to 34 uV, 0.014
      % of the level, from the operating point; the cause was not found).
      `make codestep`: ss at 0 C, tt and ff at 27 C.
    - Before (park on x; `signoff sim signoff/recava.toml codestep --corner ss --at temp=0` on main with the bench
      added, extracted core): one LSB +13.7 % / +14.9 % beyond the levels (35 to 38 mV), within 0.1 % after 20.7
      / 22.1 ms and 0.02 % after 24.2 / 26.4 ms; 00000 -> 11111 +13.2 %, 22.7 ms; 11111 -> 00000 +0.16 %, 34.0 ms.
    - Attempt 1, park on vref (a core port `park` wired to the buffer's output, the buffer's copy of vc; MQ_k L 1
      -> 0.15, so that its channel charge on turning off is about a seventh): ss, 0 C, extracted: one LSB -0.22 % / +0.15 %
      beyond the levels, within 0.02 % after 10.6 / 9.9 ms; full range -0.47 / +0.55 %, 21.0 / 33.7 ms; tt, 27 C:
      one LSB 0.97 / 0.88 ms. Not kept: startup_slow at ss rose from 10.3 to 19.7 ms (the 15 ms target missed).
      In slow mode at 0 C the buffer takes about 4 ms to start, and until then vref, and with it every parked
      well, sits near 80 mV, far under vc; once it starts, the parked wells' swing pulls vc 2.4 mV back and vc
      creeps up with tau. The parked units also conduct (V_GS = 0, their drain on x) into vref, which the buffer
      must sink (31 units at code 00000), and the hold state of the sample-and-hold to come would leave them on a
      sleeping buffer.
    - Attempt 2, park on a node of the core's own: the parked units feed a diode of M2P_UNITS of M2's 15/5 unit
      (park -> vss), as the on units feed M2, so park sits near vc's level by the same law, whatever the buffer
      does; no port. Two units (`signoff sim ... startup`, `codestep --corner ss --at temp=0`, extracted):
      park - vc +12.1 mV at code 01111 and +46.6 mV at 00000 (operating points at ss, 0 C, schematic): M3 takes a
      share of vc's current that M2P has no copy of. One LSB +0.78 / +0.71 %, 17.5 / 18.8 ms; full range +1.02 /
      -0.08 %, 23.0 / 44.2 ms; startup_slow 14.7 ms. Operating points with M2P's second unit at W 15, 20, 25 and
      30 (total 30 to 45 um) put park - vc at code 01111 at +12.1, +7.7, +3.9 and +0.6 mV.
    - Attempt 3, kept: three units (W 45). ss, 0 C, extracted (`signoff sim signoff/recava.toml codestep --corner ss
      --at temp=0`; tt and ff `--at temp=27`; the runs `make codestep` repeats):
      01111 -> 10000 -0.00 %, within 0.1 % after 7.9 ms and 0.02 % after 14.5 ms; 10000 -> 01111 -0.08 %, 0.43 /
      5.0 ms; 00000 -> 11111 +0.46 %, 17.6 / 23.0 ms; 11111 -> 00000 -0.07 %, 21.6 / 43.1 ms. tt, 27 C: one LSB
      -0.53 / -0.71 %, 1.40 / 1.41 ms; full range 1.73 / 3.64 ms. ff, 27 C: one LSB -0.69 / -0.76 %, 0.72 / 0.67
      ms; full range 0.79 / 1.60 ms. startup_slow 14.35 ms at ss (10.3 before), startup_fast 13.8 ms, brownout
      0.95 ms; after a 1 ms ramp 15.34 ms at ss, code 00000, over the project's 15 ms start-up target (signoff/pending,
      budget_startup; `signoff sim signoff/recava.toml startup --corner tt,ss,ff --at trim=0,1 --at ramp=10u,1m`); trim at ss code 24, 31.6 ppm/C, out27 +2.89 % as before. Drawn (layout/core.tcl):
      M2P in the clamp's row left of M2R, under bits 2 and 3's switches, park on an m2 bar over them and an m3
      riser to the park track over the switches; the core keeps 204 x 64 um; `signoff run signoff/core.toml`
      SIGNOFF PASS, tau on the core alone 5.68 ms (5.59 before).
    - Why 10 ms is not reached: a one-LSB write moves vc's level by 0.82 mV (0.32 %), and vc reaches a new level
      only with the core's time constant, about 3.3 ms at code 16 at ss, 0 C (5.7 ms at code 0): 0.32 % to 0.02 %
      alone takes ln 16 = 2.8 tau, 9 ms, with nothing else moving. The write 01111 -> 10000 holds vref flat from 1
      to 3 ms after the write before it rises (the record of attempt 3), so a second, slower node (x or park, not
      saved in the record) settles under it; not pursued. What else moves vc at the write (the switches' channel
      charge is one candidate: in attempt 1, where the park level adds next to nothing, the writes still peaked
      -0.22 and +0.15 % beyond the levels) was not separated.
    - The start at code 00000 is slower with the park: 14.35 ms at ss after the 10 us ramp (10.3 before) and 15.34 ms
      after the 1 ms ramp (10.26 before), over the project's 15 ms target (signoff/pending, budget_startup). On the
      records at ss after the 1 ms ramp, vc ran about 6 mV ahead without the park and passed its level (+0.9 mV at
      20 ms); with it, vc approaches from below on the core's time constant (park itself sits 35 mV above vc and
      leads it). One attempt: the lift's clamp M2R from 4 to 3 units (schematic core, ss, code 00000: 16.5 -> 15.3 ms
      after the 10 us ramp, 17.4 -> 16.9 ms after the 1 ms ramp; the returns unchanged at 0.94 to 0.96 ms), not
      kept: too little for the 1 ms ramp, and it halves the margin against the lift firing again on a return.
    - Left in signoff/pending (codestep_write) with these figures; the procedure's wait per write (recava/trim.py,
      WRITE_WAIT_S) is 45 ms, a pass at 0 C at least 1.44 s; what the wait covers is stated there. The cost
      of the park: every unit conducts at every code (MC carries all 53), so the core's current at code 00000 is
      53/22 of what it was.

49. **Brown-out and the start-up lift: the lift fired again on every fast supply return, and let go far above vc's
    final value (design review G2).** Cause: the lift (item 38: CPOR carries por up with the ramp, MPU follows from
    vdd onto vc) ended only when MK, its gate on vc, sank CPOR's ramp current, so its end was set by MK's strength
    and not by a level. On a 10 us ramp it carried vc 58 % above its final value, and on a supply return, where vc
    had sagged only to about 212 mV, CPOR fired again and MPU drove vc 46 % above it. Reproduced on the schematic
    core with the circuit before the fix (ss, 0 C, code 00000, `signoff sim signoff/recava.toml startup --corner ss
    --schematic`, build/signoff/bo_size_noclamp): startup_slow 18.3 ms, the lift letting go at +58 %, vref outside
    1 % for 15.8 ms after the dip's return (the review read 15.7 ms); with MPU removed (bo_size_nolift) 18.6 ms and
    0.94 ms.
    - Bench: benches/startup.sp has the review's cases: the 10 us ramp (the rows), a 1 ms ramp (`--at ramp=1m`), the
      dip (`--at dip=1`: settled at 30 ms, the supply to 0 V in 10 us, 100 us there, back in 10 us, a 70 ms record,
      steps of 20 ns or less for 40 us from the start of the fall and of the return) and code 11111 (`--at
      trim=1`, the trim pins rise and dip with the supply); recava.post startup prints dip_ms (vref's time to 1 %
      after the return; it refuses a part not within 1 % before the dip), lift_pct (vc where the lift lets go: the
      first point after por's peak at which por has fallen to vc, in % of vc's final value) and por_mv; the new row
      `brownout` (signoff/recava.toml, not locked) bounds dip_ms at 5 ms at every corner.
    - Fix: a level clamp on por, MPR (a copy of MPU, diode por to pcl) over M2R (units of M2's 15/5, diodes pcl to
      vss): por stays under V_GS(MPR) + V_GS(M2R) at CPOR's current, so MPU's source stops about V_GS(M2R) short
      of it, below vc's final value, whatever MK does. It touches no node of vc; once settled MK holds por at vss
      and the clamp carries nothing. A first sizing's figures (the gen's comments, runs lost in a machine restart)
      were re-run. Attempts, schematic core, ss, 0 C, code 00000 (`signoff sim ... startup --corner ss
      --schematic`, build/signoff/bo_size_u1 .. u6, the generated netlist with M2R units removed or added):

      | M2R | startup_slow | startup_fast | lift lets go | dip_ms | lift lets go after the return |
      |---|---|---|---|---|---|
      | none (before) | 18.28 ms | 17.67 ms | +58.3 % | **15.83 ms** | +46.1 % |
      | 1 unit (W 15) | 15.35 | 14.79 | −8.4 % | **13.33** | +12.3 % |
      | 2 units (W 30) | 8.78 | 7.73 | −18.0 % | **6.90** | +3.0 % |
      | 3 units (W 45) | 11.38 | 10.89 | −20.3 % | 0.97 | +1.4 % |
      | 4 units (W 60), kept | 12.54 | 12.08 | −21.5 % | 0.96 | +1.0 % |
      | 6 units (W 90) | 13.47 | 13.02 | −22.3 % | 0.95 | +0.7 % |

      One and two units set the clamp so high that CPOR still fires on the return; from three units on the return
      costs what it costs with no lift at all (0.94 ms). Kept: four units, twice the two that fire. From two
      units up, fewer units start faster (the lift lets go nearer vc's level) but sit nearer the firing edge; one
      unit lets the lift run on after the ramp and starts slower again.
    - Drawn (layout/core.tcl): MPR right of CPOR; a first draw continued M2's row with the four M2R, which moved M2,
      M3 and the end of vc's track 36 um right: C(vc) on the core alone at ss 632.4 fF and tau 5.62 ms against
      628.6 fF and 5.58 ms before (`signoff run signoff/core.toml`). Redrawn as a row of their own under the lift
      and bit 4's switches, below the por line, with pcl and their vss on m2 bars over them and an m1 riser to the
      bank's vss track: M2 and vc's track where they were, C(vc) 628.7 fF (628.6 before), tau 5.59 ms; SIGNOFF PASS (DRC, LVS,
      extraction, vc_code0 241.0 / 238.8 / 243.9 mV at tt / ss / ff, the planted floor-plan fault caught); the
      core 204 x 64 um, 13 055 um² (from 11 905). `python3 layout/ccount.py ss 0`: vc's wiring 103.6 fF (103.4
      before), the lift's devices 7.3 fF as before, 941.8 fF extracted with d and x held (941.7).
    - Result, extracted core (`signoff sim signoff/recava.toml startup --corner tt,ss,ff --at trim=0,1 --at
      ramp=10u,1m`, build/signoff/bo_startup, 36 runs; the datasheet's Start-up table): startup_slow 4.93 / 10.30
      / 2.27 ms at tt / ss / ff at code 00000 and 5.10 / 12.23 / 2.16 ms at 11111; startup_fast at most 11.61 ms
      (ss, 11111); after a 1 ms ramp at most 11.98 ms; brownout 0.46 / 0.97 / 0.23 ms at 00000, 0.68 / 1.36 /
      0.32 ms at 11111 (1.38 ms after a 1 ms ramp), against 5 ms. The lift lets go 11 to 41 % below vc's final
      value on every ramp and within +1.5 % of vc's level on every return. The project's 15 ms start-up target at
      ss holds at both codes (budget_startup removed from signoff/pending). At the crossings (`signoff sim
      signoff/crossings/crossings.toml startup`, build/signoff/bo_crossings): startup_slow at most 10.8 ms (ss, R
      and C low; 17.7 ms before), brownout at most 0.94 ms.
    - Seen on the way, not the lift: at code 11111 vc passes its final value after the lift has let go (por at
      vss): +7.8 % at ss 2 ms after a 10 us ramp, +11.6 % at ff after a 1 ms ramp; it sets the start at 11111
      (12.2 ms at ss) and was not pursued. vref after the return swings +7 % at ss for about 1 ms while vc is
      within 1 % (the buffer's own recovery from a supply at 0 V).
    - vc's budgets with the clamp (extracted core unless named): tau at ss 5.92 ms, C(vc) 665.9 fF (5.91 ms, 666 fF
      before); mode-edge charge -0.093 / +0.099, +0.007 / -0.054, +0.016 / -0.024 fC (rise / fall) at tt / ss / ff,
      as before; gmin / 10 moves vc by 0.009 mV at ss (`signoff sim signoff/recava.toml tau edge gmin --corner
      tt,ss,ff`, build/signoff/bo_review); iq_slow 9.45 nA at tt (`supply`, build/signoff/bo_supply). por's
      leakage and charge (`currents vccaps --corner tt --schematic`, build/signoff/bo_review_sch): the lift's term
      into vc 0.0002 / 0.008 / 0.076 pA at 0 / 35 / 70 C with por at 0 mV (as in design review E1), por's ripple
      0.13 % of the supply's, 0.13 fF of MPU's overlap from por onto vc; once settled por sits at 0.4 to 4 uV at
      every corner, code and case of the start-up runs (por_mv), so the clamp carries nothing and leaks nothing
      into vc. On a return, por's pulse (at most 0.74 V at ss, clamped) puts under 0.1 fC onto vc through that
      overlap; what the lift adds through MPU's channel is the +0.3 to +1.5 % above.

50. **Supply rejection across the band, a supply step, and one attempt at item 40's lever (design review G3).**
    The psrr bench now also sweeps 10 Hz to 100 kHz (20 points a decade) and recava.post psrr prints the band's
    worst rejection beside the 1 kHz row. `signoff sim signoff/recava.toml psrr --corner tt,ss,ff` on this landing's
    circuit: 1 kHz 32.6 / 48.9 / 47.1 dB, band worst **32.2 dB at 1.58 kHz / 33.2 dB at 126 Hz / 31.6 dB at 28 kHz**
    (tt / ss / ff). At ss the 1 kHz figure sits in the notch that the review found: rejection rises from 33 dB at
    126 Hz to a peak of 55.4 dB at 1.41 kHz, where vc's own path and the buffer's supply error cancel; at ff
    the worst is the buffer's own supply error at tens of kilohertz. The new bench supplystep steps the supply
    0.18 V in 1 us (up from 1.62 and 1.8 V, down from 1.98 V) and back 20 ms later (`signoff sim
    signoff/recava.toml supplystep --corner tt,ss,ff --at fast=0,1`): vref moves +4.7 / +6.1 / -4.0 mV in slow mode
    and is within 0.1 % after 1.6 / 15.2 / 0.10 ms (the step back: -3.8 / -3.4 / +4.5 mV, 1.7 / 8.1 / 0.07 ms);
    fast mode +4.8 / +6.3 / -4.9 mV, 1.5 / 14.9 / 0.10 ms. The slow settling at ss is vc's own tau (milliseconds at
    ss, 1.62 V): the step reaches vc through the same capacitances as the ripple.
    - The attempt (item 40's lever, one, as the issue asked): MXN/MXP's channel moved from pb to a node pbx that
      takes a mode-edge step from the mode pin but not pb's ripple: pbx fed from an inverter of mode (W 0.42 L 0.15
      pair) through a MIM CX, held to vss by a 5 x 5 um MIM, and kept at pb's DC level by an off PMOS (W 0.42 L 4,
      gate on its source) from pb; copies of the run folders of `signoff sim signoff/recava.toml psrr` and `edge`
      at tt with the buffer's netlist edited, re-run by ngspice with signoff's start-up file. psrr_1k at tt rose
      from 32.6 to **37.7 dB** (band worst 36.9 dB at 2 kHz): MX's share of the ripple on vc went. But the edge
      charge at tt, within 0.15 fC before (-0.091 / +0.097 fC), read +1.04 / -0.51 fC with CX 2.28 x 2.28 um, +1.59
      / -1.42 fC with 1.6 x 1.6 um, +0.87 / +0.86 fC with 3.2 x 3.2 um: no CX cancels both edges. Cause: pb's step
      is the bias's own, -0.255 / -0.335 / -0.135 V at tt / ss / ff between the modes (operating points of the
      buffer_loop runs), 14 / 21 / 7 % of the supply, and it arrives with the bias loop over microseconds, while a
      step coupled from the mode pin is a fixed share of the supply and instant; ss and ff, whose steps differ from
      tt's by half and more, were not run. Not kept: the band's worst stays under 40 dB at every corner (target missed,
      recorded), and ff's worst is not vc's path at all.

## The architecture's budgets after the supply was taken off vc

At tt, ss and ff unless named, on the extracted core. Runs: `signoff run signoff/recava.toml` (README's table),
`make review`, `signoff run signoff/core.toml`, the trim bench with `--at stress=1`, and the runs named in items 38
to 41.

| budget | value | now | |
|---|---|---|---|
| slow mode, code 11111 | whole IP <= 18 nA at tt, 27 C | 9.45 nA (`supply`, iq_slow) | met |
| fast mode | whole IP <= 2.0 uA at tt, 27 C | 1.32 uA (`supply`, iq_fast) | met |
| simulator floor | vc moves <= 0.1 mV when gmin / 10, ss 0 C | 0.011 mV (`gmin` at ss) | met |
| core start-up | tau <= 4 ms, ss 0 C, code 00000 | 5.91 ms, C(vc) 666 fF (`tau` at ss) | **missed** (items 25, 38) |
| start-up | startup_slow <= 15 ms at ss, 0 C, code 00000 (design target) | 10.3 ms (8.5 fast; 12.2 ms at code 11111), after the lift's level clamp (`startup`, item 49); 17.7 ms before | met (item 49) |
| headroom | g_margin >= 100 mV | 433 to 455 mV (`fast_loop`) | met |
| mode edges | <= 0.15 fC into vc per edge | -0.088 / +0.072, +0.013 / -0.080, -0.002 / -0.040 fC (`edge`) | met at the corners |
| kick | GBW >= 300 kHz with 2.2 pF, PM >= 60 deg, ss | 306 kHz, 78.0 deg (`buffer_loop` at ss, fast) | met |
| line regulation | <= 1 %/V (design target) | 0.153 / 0.159 / 0.169 %/V (`trim`) | met (item 38) |
| supply rejection | psrr_1k >= 40 dB (design target); vc's 1 kHz ripple <= 1 % of the supply's | 32.6 / 48.9 / 47.1 dB (after item 43); vc 2.2 / 3.1 / 0.37 % (`vccaps`, schematic core) | **missed** at tt (and vc's ripple at tt and ss), three attempts (item 40) |
| accuracy | sigma(vref) <= 5 mV at ss | sigma 0.90 % (2.3 mV), -2.3 to +1.9 % over 40 draws (`trim_mc`, after item 43) | met |
| trim step | one unit per LSB; <= 15 ppm/C at the typical code | bits 0.94 2.06 4.00 8.01 15.99 LSB (tt, drawn stress); 18.9 ppm/C a code at tt's code 16 with the drawn stress (20.0 without) | one unit per LSB met; **missed** in ppm/C |
| trim range | >= 2 codes to spare after +-3 sigma, every corner | codes 14 / 24 / 6 (16 / 25 / 7 with the drawn stress), sigma 1.10 code: ss 3.7 (2.7), ff 2.7 (3.7) | met (item 41) |
| mode fall, mode rise | fall_dev <= 1 %, rise_dev <= 5 %, wake <= 20 us | 0.45 to 0.54 %, 3.65 to 3.96 %, 5.8 to 11.2 us (`system`) | met |
| curvature | tempco <= 75 ppm/C at the worst corner | 30.3 ppm/C at ss (35.7 with the drawn stress) | met |

## The architecture's budgets after the corner closure

At the three corners unless named, on the extracted core. Runs: the clean-clone `signoff run` (README's table),
`make review`, `make crossings`, and item 30's runs.

| budget | value | now | |
|---|---|---|---|
| slow mode, code 11111 | whole IP <= 18 nA at tt, 27 C | 11.9 nA (`supply`, iq_slow) | met |
| fast mode | whole IP <= 2.0 uA at tt, 27 C | 1.35 uA (`supply`, iq_fast) | met |
| simulator floor | vc moves <= 0.1 mV when gmin / 10, ss 0 C | 0.092 mV (`gmin` at ss) | met, thin |
| core start-up | tau <= 4 ms, ss 0 C, code 00000 | 5.61 ms, C(vc) 727 fF (`tau` at ss) | **missed** (items 2, 19, 25); startup_slow 17.9 ms |
| headroom | V_SG(pair) - V_GS(follower) >= 0.2 V (g_margin >= 100 mV) | 434 to 479 mV; 365 mV at the crossing ff, 1.62 V, 70 C (`fast_loop`) | met |
| mode edges | <= 0.15 fC into vc per edge, every corner | -0.085 / +0.080, -0.082 / +0.037, +0.019 / -0.060 fC at tt / ss / ff (`edge`); +0.26 / -0.29 fC at the crossing ff, 1.62 V, 70 C | met at the corners and the passives crossings; **missed** at that crossing (kick 0.0001 mV there) |
| kick | GBW >= 300 kHz with 2.2 pF, PM >= 60 deg, ss | 311 kHz, 78 deg (`buffer_loop` at ss, fast) | met (item 30) |
| line regulation | <= 4 %/V (design target) | 3.48 / 3.22 / 4.17 %/V (`trim`) | met at tt and ss; 4 % over the target at ff (the 8 %/V limit holds) |
| accuracy | sigma(vref) <= 5 mV at ss | output within -1.8 .. +1.7 % of nominal over 40 draws, sigma 0.74 % (1.9 mV) (`trim_mc`) | met |
| trim step | <= 15 ppm/C at the typical code | about 22 ppm/C (one unit a code at N = 32) | **missed**: the corner spread of the zero-TC count (24 at ff to 40 at ss, plus mismatch) needs about 22 units of range from 5 bits, so a step under 0.7 unit is out of reach |
| trim range | covers ss, tt, ff and +-3 sigma with >= 2 codes to spare | codes 4 (ff), 12 (tt), 22 (ss); sigma 1.1 code | **missed** at ff's low end by one code |
| mode change | fast bias within 1 % <= 50 us after mode rises, ss 0 C | wake_us 10.8 us at ss (`system`) | met |
| mode fall, mode rise | fall_dev <= 1 %, rise_dev <= 5 %, wake <= 20 us | 0.40 to 0.48 %, 3.2 to 3.9 %, 7.2 to 10.8 us (`system`) | met |
| supply rejection | vc's 1 kHz ripple <= 1 % of the supply's | 9.9 % at tt (`vccaps`) | **missed** (item 24); psrr_1k a stretch row |
| curvature | tempco <= 75 ppm/C at the worst corner | 31.1 ppm/C at ss (`trim`) | met (item 19) |

## The architecture's budgets in the first cut

At tt, 27 C unless named. Runs: `signoff run` (README's table), `make review`, and the block runs of the first cut.

| budget | value | first cut | |
|---|---|---|---|
| slow mode, code 11111 | core <= 3 nA, leakage branch <= 2 nA, buffer <= 12 nA, fast path off <= 0.5 nA: <= 18 nA | 0.24 nA, 1.44 nA, 10.6 nA, 0.20 nA (block runs); whole IP 12.0 nA (`supply`, iq_slow) | met |
| fast mode | resistor branch and OTA <= 0.4 uA, buffer <= 1.6 uA: <= 2.0 uA | 0.18 uA, 1.06 uA (block runs); whole IP 1.33 uA (`supply`, iq_fast) | met |
| simulator floor | vc moves <= 0.1 mV when gmin / 10, ss 0 C | 0.088 mV (`gmin` at ss) | met |
| core start-up | tau <= 4 ms, ss 0 C, code 00000 | 5.39 ms (`tau` at ss) | **missed by 35 %**; startup_slow still 15.3 ms |
| headroom | V_SG(pair) - V_GS(follower) >= 0.2 V | 0.53 to 0.57 V at tt, ss, ff (g_margin + 0.1 V, `fast_loop`) | met |
| mode edges | <= 0.15 fC into vc per edge | 0.149 / -0.146 fC at tt; up to 0.85 fC at ss (`edge`) | met at tt only |
| kick | GBW >= 300 kHz with 2.2 pF, PM >= 60 deg | 351 kHz, 63 deg at tt; 60 deg at ff (`buffer_loop`) | met |
| line regulation | <= 4 %/V (design target) | 3.7 %/V at tt; 5.96 %/V at ss (`trim`) | met at tt; over the target at ss (the 8 %/V limit holds) |
| accuracy | buffer offset sigma <= 3 mV | 2.5 mV fast, 2.2 mV slow (120 draws, block run) | met; the mismatch row is 40 of 40 |
| trim | step <= 15 ppm/C at the typical code | about 38 ppm/C (item 6) | **missed** |
| mode change | fast bias within 1 % <= 50 us, ss 0 C | 13.3 us (block run) | met |
