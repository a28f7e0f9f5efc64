Design notes
============

Short notes on the failures met while bringing the first cut up at the
typical corner, each with its cause and fix. The runs named here are the
fixed-code core runs (power stage and both comparators at tt, 1.0 V, 3 kOhm,
1 uA bias from the bench, code held, 2.2 us) and the whole-IP runs of
``benches/rectifier.sp`` at tt, both made by hand in a scratch folder and not
committed.

Input wells tied to X
---------------------

The common-gate inputs first had their wells at their sources. The well of a
device whose source is X then carries the whole gate-to-body capacitance from
X into VB, so VB followed X by most of its 1 V swing and the set branch never
tripped. VRECT fell from 1.17 V to 0.55 V once the comparators took over.
The input wells now sit at VRECT, VB has a 0.5 pF MIM decoupling capacitor to
VRECT, and the input devices are 4 um by 1 um.

Blanking capacitor wired as a junction
--------------------------------------

The blanking capacitor was an NMOS with its drain, not its gate, on the
delay node, so the blanking lasted about 1 ns and every pulse ended right
after the set. The gate now sits on the node.

Blanking started at the set
---------------------------

A set on the ringing of X came 10 ns before the pump current, so the blanking
ran out before the current started and the switch opened with the pulse
still to come. X then rose 0.55 V above VRECT and the current went through
the body diode. The blanking now starts only when X first rises above VRECT
with the switch on, and lasts about 30 ns at tt.

Second set after a late turn-off
--------------------------------

With the arm latch set by X falling below the set level, X ringing back up
after a late turn-off set the switch a second time while the other switch
was already on. Both pumps conducted together and PCE fell to 35%. The arm
latch is now set by the other switch conducting, and the set waits until the
other switch is off, so the two pump switches never overlap.

Driver shoot-through
--------------------

Feeding the set straight to the pull-down path made the pull-down gate rise
about 1 ns before the pull-up gate, so the 48 um and 32 um output devices
conducted together at every turn-on. The VDDA current rose from 23 uA to
65 to 78 uA. The output gates are now interlocked (each waits for the other
to turn off), which brought it back to 22 uA.

Turn-on overshoot
-----------------

X rises by the coil terminal's swing in well under a nanosecond when the
other switch opens, faster than any comparator at 1 uA can follow, so X
overshoots VRECT by 0.6 to 0.7 V before the gate falls. A set level 300 mV
below VRECT, which closes the switch on that edge, made the operation
irregular, with a reverse current at each early set, and was dropped. The
set level is 50 mV below VRECT, and ``x_overshoot_v`` stays open.

Calibration settling on an early code
-------------------------------------

With the sense branch at VRECT, the search settled on codes 2 and 0 (whole-IP
run at tt), where the switches open a few ns before the current zero and the
rest of each pulse crosses the body diodes. VRECT drifted down to 0.89 V.
Codes a few steps later gave 1.15 V in the fixed-code runs, with a small
reverse current. The sense branch now trips 50 mV below VRECT, so a turn-off
counts as late only above about 1.5 mA of reverse current. The whole-IP run
at tt then settled on codes 11 and 11 with VRECT at 1.33 V, and the tt run of
``signoff sim`` (with the kit's POR releasing at 0.94 V) on 1.11 V.

Long blanking and reverse current
---------------------------------

With 30 ns of blanking the switch stayed on after the current reversed in
the shorter half-cycles. A second reset path now opens the switch when X
falls below the sense level once the switch has been on for about 5 ns,
whatever the code.

Start-up gate mode needed VDDA
------------------------------

The first start-up switches were transmission gates whose NMOS gate came
from an inverter on VDDA. At slow_cold VDDA stays near 0.2 V until the PMOS
pairs rectify, so the gates floated, only the body diodes conducted and
VRECT stopped at 0.24 V (``signoff run``, slow_cold, 1.0 V). The PMOS pass
now has its gate on RSTN, which is low from the start, and the NMOS pass
takes its gate from the coil terminal of its own side through a small switch
that RSTN opens. VRECT then reaches 0.83 to 0.92 V at slow_cold, which is
still short of the release level there.

Handover at 0.93 V
------------------

With the POR releasing at 0.93 V (dynamic) and falling 60 mV lower, the
comparators took over into a mode with a reverse current at the end of
every pulse, because at 0.88 V the blanking outlasts the conduction window.
VRECT decayed, the POR fell, and the IP cycled between start-up mode and
code 0 for the whole run (``signoff sim`` at tt, release at 7.7 us). Wider
hysteresis alone (falling at 0.65 V) did not help. With the release at 1.0 V
and the fall near 0.8 V, the same circuit settled at 1.29 V with a PCE of
63% (whole-IP run at tt, 110 cycles, codes from the logic). The cost is at
slow_cold, where the start-up mode does not reach the release level.

Early release on a fast ramp
----------------------------

Even with the release at 1.0 V on a slow ramp, the POR releases near 0.85 V
when VRECT rises in about 1 us, and the comparators taking over there fell
into the same lossy mode (``signoff run`` at tt: VRECT 0.98 V, with the POR
cycling). Each comparator now takes over about 0.8 us after RSTN rises,
through a 1 uA, 1.6 pF delay on its enable, while the logic still waits out
its 16 cycles. The start-up mode carries VRECT above 1 V in that time. The
tt run of ``signoff sim`` then released at 0.87 V and settled at 1.03 V. The
mismatch samples still spread from 0.82 to 1.10 V, so the operating mode
after calibration is not yet robust; see ``signoff/pending``.

Stage reference and the ideal control
-------------------------------------

``benches/stage.sp`` drives the power stage with behavioural set and reset
states and 20 Ohm switches to VRECT, so the gate charge is paid from the
output as in the IP. The first version of its control set a pump whenever X
rose through VRECT and held it for 8 ns. VRECT then landed anywhere from
0.66 to 1.42 V for small changes of the delays, because a set on the ring of
the dead interval returns charge until the coil current reverses, and a
pump that was armed only after X fell 0.25 V below VRECT missed whole
pulses once X rang back up. The committed control arms a pump once both
gates have been off for 4 ns, sets it 0.5 ns after X crosses VRECT and
resets it 1 ns after X falls back, with 1.5 ns of blanking. The blanking has
to outlast the reset delay, or the reset acts on X from before the turn-on.
This gave 72.8% at tt and 60.5% at slow_cold on the first-build stage with
0.38 V of overshoot on the ring. On the resized stage the same control
leaves 0.26 to 0.29 V, just inside the own row's 0.3 V (``signoff sim``
stage at each corner).

Stage resized on the reference
------------------------------

The clamps went from 120 to 560 um, the charge pair from 160 to 480 um and
the pumps from 120 to 80 um, with the flying capacitors unchanged. The
reference at slow_cold and 1.0 V rose from 60.5% to 74.5% (``signoff sim``,
stage, slow_cold). The clamps are driven by the coil terminals, so their
size costs no gate drive. The gate net of each side is 0.44 to 0.64 pF,
nearly all of it the charge switch. Smaller flying capacitors cost PCE at
tt (75.5% at 20 pF against 83.2% at 57 pF on the reference), and lvt pumps
returned 20 to 30% of the pump charge. With the first-build comparators and
the sense branch moved to VRECT, the whole IP went from 1.05 V and 53.4% to
1.58 V and 76.0% at tt, 1.0 V and 3 kOhm (``signoff sim`` rectifier, tt).

Armed set with a fresh crossing
-------------------------------

A comparator was built with the arm set by both gates off and X below the
set level, a 4 ns blanking from the set and no second reset path. At early
codes the trimmed level lies above I Ron at the start of conduction, so the
reset came right after the blanking. X then rose into the body diode and
could not re-arm, since it never fell below the set level, and the rest of
the pulse went through the body diode. VRECT fell to 0.60 V at every code
(fixed-code core runs at tt, codes 0, 4 and 8). The first-build comparator
was kept.

Fast turn-on from the set branch
--------------------------------

The set branch was made four times stronger and its output drove an 8 um
pull-down on the gate directly, enabled while armed, with the driver's
pull-up released to a keeper. The turn-on then waited for no logic. It lost
at every corner: PCE fell from 73.2% to 40.1% at tt and code 4. While armed
the gate rests on the keeper, and X2 falling through the 480 um charge
switch pulled G1 down by 0.5 V, so the pump opened backwards in the wrong
half. At tt and code 8 the overshoot did not improve, because the set still
waits for the other switch's late turn-off. The change was removed.

lvt gate driver
---------------

At slow_cold and 0.9 V the gate stays near VDDA for about 3 ns after the
set, and the comparators lose to the start-up mode, so VRECT slides from
0.97 V to 0.5 V after the handover at every code (fixed-code core runs,
ss, 0 C, codes 0 to 12). Making the whole driver lvt did not help there
(0.49 V) and lowered tt from 73.2% to 70.7% at code 4, so it was removed.

Set path at slow_cold and 0.84 V
--------------------------------

SKIP enters the set NOR as a third input, so three minimum PMOS in series
sit on the turn-on path, and at 0.84 V and ss, 0 C the set took 10 ns from
X crossing its level to the gate falling (fixed-code core run, ss, 0 C).
Moving SKIP into the arm NAND, which settles ahead of the edge, with a
two-input set NOR of 2 um PMOS, raised the fixed-code core at tt and code 4
from 73.4% to 74.9%, but did not keep slow_cold at 0.9 V up, and the whole
IP at fast_hot and 1.0 V then settled in the lossy asymmetric mode at
1.07 V and 38.3% (``signoff run``). With the three-input NOR the same point
gives 1.58 V and 66.8% (``signoff sim`` rectifier, fast_hot, 1.0 V), so the
three-input NOR stays.

slow_cold at 0.9 V after the handover
-------------------------------------

At slow_cold, 0.9 V and 3 kOhm the start-up mode holds VRECT near 0.93 V,
and the comparators take over there. Their set still takes several ns at
that VDDA, so each half-cycle starts in the pump's body diode, the
comparators lose to the start-up mode, and VRECT slides to 0.5 V within
about 1.5 us whatever the code (fixed-code core runs, ss, 0 C, codes 0 to
12, handover at 2.8 and 3.8 us; ``signoff sim`` rectifier, slow_cold,
0.9 V). Three changes were tried against it, each recorded in these notes:
the lvt driver, the fast turn-on from the set branch, and the wider set NOR
with SKIP moved off the set path. None kept VRECT up, so cal_cycles,
settle_cycles and vrect at slow_cold and 0.9 V stay open. Near 0.5 V the POR
fires again, the start-up mode lifts VRECT, and the cycle repeats; the
bench's settle count starts at the last reset release, so it reads 0 there
although VRECT never settles (the slow_cold deck at 0.9 V of ``.ci/run`` on
8a72f14: RSTN falls at 6.5 us with VRECT at 0.49 V; cal_cycles). The same
corner at 1.0 V works, because the POR releases during the EMF ramp and the
comparators climb with it (1.33 V, 65.5%, ``signoff sim`` rectifier,
slow_cold, 1.0 V).

Enable gated by RSTN
--------------------

When the POR fell after that collapse, VRECT stayed at 0.5 V instead of
climbing again in the start-up mode. The enable delay node is cleared by an
inverter on EN, which no longer switches below about 0.6 V at ss, 0 C, so
the internal enable stayed high and the gates stayed with the drivers. The
internal enable is now NOR(EDI, ENB), so RSTN low takes the gates back to
the start-up mode directly.

POR release below the start-up level at fast_hot
------------------------------------------------

The start-up mode stops near 2|Vtp|, which at fast_hot and 1.0 V is only
0.88 V, so with the release at 0.90 V the POR never released there and the
IP stayed in the start-up mode at 0.88 V and 27% (``signoff run``,
fast_hot, 1.0 V). The divider now releases at 0.80 to 0.83 V and falls at
0.59 to 0.67 V. With it, fast_hot at 1.0 V gives 1.57 V and 71.5%
(``signoff sim`` rectifier, fast_hot, 1.0 V), and slow_cold at 1.0 V
releases during the EMF ramp.

Gate drive and the charge pair
------------------------------

With the 480 um charge pair the VDDA current at tt was 60.2 uA, just over
the specification's 60 uA, nearly all of it gate drive at VRECT near
1.58 V. At 320 um the fixed-code core at tt draws 48.7 uA instead of
55.2 uA at the same PCE (fixed-code core runs), and the stage reference
at slow_cold stays at 72.1% (``signoff run``, stage).

Trim step widened to 5 mV
-------------------------

With 4 mV a step the search at fast_hot and 1.1 V ended at codes 0 and 2,
the earliest it could reach, and the switches still opened after the
current zero, returning 10.3% of the pump charge (``signoff run``). At
5 mV a step, code 0 sits 75 mV above VRECT. The same point then ends at
code 6 with 6.4% and 64.8% (``signoff sim`` rectifier, fast_hot, 1.1 V).
At tt the search now ends at code 0 and the reverse charge stays near
5.3%, so at tt the late turn-off is not what returns the charge; the stage
reference itself returns 2.7 to 4.2% there.

Where the reverse charge at tt comes from
-----------------------------------------

We split the reverse current at the VRECT pin over the last 10 cycles of
the tt run of the previous stop's ``signoff run`` (1.0 V, 3 kOhm, codes 0
and 0, before the search change) into its pulses. Of the 5.3%, about 85%
comes right after each turn-on. X rises by the coil terminal's swing in the
dead interval, stops about 0.3 V above VRECT while the ring current passes
through zero, and the pump starts to conduct (the current spike at the
pin) only about 1.8 ns after X crossed VRECT. The gates are not saved in
that run; in the fixed-code core at tt and code 0 the gate falls 1.82 ns
after the crossing. By then the ring current has reversed,
so the new pump carries about 0.5 mA backwards out of VRECT for 6 ns, about
1 pC each half-cycle. The late turn-off at the current zero is the other
0.16 pC. The turn-on delay is therefore what holds qrev_max,
x_overshoot and device_voltage open, and the attempts below aim at it.

Set branch straight into the driver
-----------------------------------

The set NOR and its inverter were taken off the turn-on path. The set
branch output drove the driver's input gate directly, through a two-high
stack with a SETOK signal (armed, other switch off, no skip), which
settles before the edge. In the fixed-code core at tt and code 0 the gate
then fell 1.32 ns after X crossed VRECT instead of 1.82 ns, PCE rose from
73.8% to 75.5% and the reverse charge fell from 13.7% to 12.4%, and at
ss, 0 C, 1.0 V and code 4 the reverse charge fell from 10.8% to 7.8% at
the same PCE. The whole IP behaved differently. At tt it settled at
1.45 V and 68.5% with 0.63 V of overshoot, against 1.56 V, 74.7% and
0.31 V before, and at fast_hot and 1.1 V it gave 6.1% of reverse charge,
0.58 V of overshoot and 2.12 V across X1 and RFN, no better than before
(``signoff sim`` rectifier, tt 1.0 V and fast_hot 1.1 V, on a copy of the
tree). The change was not kept.

Stronger set branch
-------------------

The set branch is a 4 um by 1 um common-gate device on 1 uA, and in the
same fixed-code run its output began to rise only once X was 0.17 V above
VRECT, so most of the turn-on delay is the overdrive that it needs to slew
its node, not the logic. Three sizes were tried on top of the direct
drive: 8 um by 0.5 um on a 4 uA sink, 16 um by 1 um on a 4 uA sink with a
four times larger capacitor on its gate, and 8 um by 0.5 um on the 1 uA
sink. The first cut the branch delay from 0.65 ns to 0.23 ns, but at tt
and code 0 each of them settled in a low mode at 1.13 to 1.17 V and 52 to
57%, with the driver slow at that supply and the gate falling 0.7 V above
VRECT (fixed-code core runs, tt, code 0). A larger capacitor alone on the
set branch's gate changed nothing (75.6% against 75.5%). None was kept.

EMF switched on at full amplitude
---------------------------------

A slip in the bench's EMF expression once switched the EMF on at full
amplitude instead of ramping it over 1 us. The coil terminals then swung
0.92 V from the first cycle, the POR released at 0.65 us instead of
1.45 us, the search ended at codes 10 and 10, and the IP settled at
1.36 V and 66.6% with 15.4% of reverse charge (``signoff sim`` rectifier,
tt, 1.0 V, on the tree of that slip), against 1.56 V, 74.7% and 5.3%
with the ramp. The expression is mended, but the run is one more case of
the operating mode depending on how the IP is started, listed under
mode_robustness.

Blanking shortened, trim range doubled
--------------------------------------

The comparator bench shows the blanking growing with VDDA, from 26 ns at
1.2 V to 36 ns at 1.56 V and 51 ns at 1.8 V, while X stays above VRECT for
only 32 to 36 ns a pulse. The fixed-code sweep agrees: codes 0 to 7 all
open the switch 2.8 ns after the current zero, because the blanking ends
after it, and the trimmed reset branch needs another 4 to 5 ns from its
level to the gate. So at tt and fast_hot the trim hardly acts, and the
turn-off comes from the sense path. We cut the blanking capacitor to a
third (13 ns at 1.56 V) and doubled the trim step to 10 mV, code 0 at
about 150 mV, so that the early codes could reach the zero. The whole IP
then settled at 1.21 V and 58.8% at tt (codes 10 and 10, 9.0% of reverse
charge), 0.91 V at fast_hot and 1.0 V, and 1.06 V at slow_cold and 1.0 V
(``signoff sim`` rectifier on a copy of the tree, rows at 6 kOhm and the
EMF steps left out). With the trim acting, the search follows LATE, and
LATE still reads 0 at code 9, where the switch opens 4.4 ns after the
zero, and 1 from code 10 at 4.9 ns (fixed-code sweep), so the search
settles late. The sense path
has to judge the zero within about 1 ns before the blanking can be
shortened. The change was not kept.

lvt driver output stage
-----------------------

The turn-on bench at slow_cold and VDDA 0.85 V shows the gate falling
38 ns after X crosses VRECT, longer than a half-period. The lvt logic
switches within 4 ns, and the rest is the regular-threshold non-overlap
gates and output pair. On top of the shortened blanking we made those lvt
too (PMOS at 0.35 um, the shortest lvt length). At slow_cold and 0.9 V the
IP then held 0.91 V and 54.0% instead of sliding to the POR's falling
level, but DONE still never rose, and tt fell to 0.96 V and 41.4% (same
runs). The same lvt stage alone, with the blanking and trim as they are,
cut the turn-on delay at slow_cold and VDDA 0.85 V from 38.2 ns to 7.7 ns
(turn_on bench), but the comparators still lost to the start-up mode at
slow_cold and 0.9 V after the handover, and fast_hot at 1.0 V fell from
1.59 V and 71.9% to 1.33 V and 49.2% and slow_cold at 1.0 V from 1.33 V
and 65.5% to 1.17 V and 52.0% (``signoff sim`` rectifier on a copy of the
tree). The regular-threshold stage was kept. A driver that works at
0.85 V needs its own sizing on the turn-on bench, which is listed as
open.

Sense branch raised above VRECT
-------------------------------

At tt the blanking outlasts the pulse, so the sense path (X below its
level once the switch has been on for about 5 ns) is what opens the
switch, and it is the same branch that LATE reads. A resistor of 30 or
45 kOhm in series with the sense branch's source raises its level by 30 or
45 mV, which should move both the turn-off and the LATE threshold about
3 to 4.5 ns ahead on the 10 mV/ns ramp. In the fixed-code core at tt and
code 7 the reverse charge went from 11.2% to 9.2% with 30 kOhm and 13.3%
with 45 kOhm, but PCE fell from 73.1% to 68.5% and 62.4% and VRECT from
1.49 V to 1.34 and 1.26 V, because the early turn-off sends the rest of each
pulse through the body diode (fixed-code core runs, tt, code 7). It was not
kept.

Driver sizing at 0.85 V
-----------------------

On the turn-on bench at slow_cold and VDDA 0.85 V, S crosses VDDA/2 2.2 ns
after X crosses VRECT and NA 3.9 ns after it. The regular-threshold stage
then takes 34 ns, with PG at 11.5 ns, PGB at 18.3 ns, NG at 28.3 ns and G at
38.2 ns (direct runs of benches/turn_on.sp with the driver nodes saved).
Each regular PMOS pull-up on the turn-on path (XD6P1, XD8P1 and XD8P2) and
the regular output NMOS costs 7 to 10 ns at that supply.

We tried lvt devices on the turn-on path only, with the output PMOS kept
regular at 0.15 um so that PG carries no extra gate area, and then resized
the OAI21 and the non-overlap gates. The table gives the delay from X
crossing VRECT to G crossing VDDA/2, on the turn-on bench for the turn-on
and on the falling X of the same bench (10 mV/ns) for the turn-off, and the
driver bench current. The tt and fast_hot columns are at their own VDDA (1.2
and 1.8 V). Delays are in ns and currents in uA.

=========  =============  ======  ======  =======  =======  =====  =====
Driver     On, ss 0.85 V  On, tt  On, ff  Off, tt  Off, ff  I, tt  I, ff
=========  =============  ======  ======  =======  =======  =====  =====
regular    38.2           2.52    1.38    3.40     6.33     13.7   42.1
lvt stage  7.7            2.56    1.57    3.59     6.53     15.0   48.6
A          7.2                    1.45             6.54
G          5.7            1.92    1.24    5.01     7.13     14.7   45.7
J          6.4            2.08    1.30    3.81     6.55     14.2   44.6
=========  =============  ======  ======  =======  =======  =====  =====

A makes XD6P1, XD8P1, XD8P2 and XDON lvt (PMOS at 0.35 um) at their present
widths. G adds XD4N1 at 3.36 um, XD4N3 at 5 um, XD4P2 at 0.84 um, XD6P1 at
8 um, XD7N at 3.36 um and XD8P1 and XD8P2 at 12 um. J keeps the output pair
regular, makes XD6N1 to XD6N3 and XD8N1 lvt as well, with XD4N1 at 2.52 um,
XD4N3 at 5 um, XD4P2 at 1.2 um, XD6P1 at 6 um, XD7N at 2.52 um, XD8P1 and
XD8P2 at 8 um and XD8N1 at 3 um. The 0.85 V figures of the regular driver
and of G were repeated with ``signoff sim`` (38.167 and 5.719 ns), the rest
are direct runs of the same decks.

No sizing reached 5 ns. NA falls only once S is near VDDA, about 3.6 ns
after X crosses VRECT, because S comes from the three-input set NOR with
three 0.84 um lvt PMOS in series, and every device that the driver hangs on
S slows it further. The four stages from NA to G still need 2 ns at 0.85 V
and ss, 0 C. Every sizing that we ran at tt also delayed the turn-off at tt,
because the weaker NA pull-up and the larger NA and NG nets slow the reset
edge, and raised the driver current. G in the whole IP gave 1.539 V, 74.5%
and 6.0% of reverse charge at tt and 1.0 V, 1.394 V, 58.3% and 15.9% at
fast_hot and 1.1 V, and 0.84 V with calibration never done at slow_cold and
0.9 V (``signoff sim`` rectifier on a copy of the tree, rows at extra points
left out), all below the regular driver. No change was kept.

The earlier lvt stage did not lose fast_hot at 1.0 V through its own timing.
It has no shoot-through worth the name (below 30 uA of overlap current on
the driver bench) and costs 6.5 uA of driver current at fast_hot, 1.8 uA of
it idle leakage. In the start-up mode its output PMOS conducts back into
VDDA, up to 70 uA, whenever the gate swings above VDDA (direct run with EN
low at fast_hot and 0.9 V). Rerunning the whole IP at fast_hot and 1.0 V
with the comparator nodes saved reproduced 1.333 V and 49.2% against 1.592 V
and 71.9%. The two runs part at the handover (0.83 against 0.88 V at 2.5 us,
1.03 against 1.19 V at 3.0 us) and settle in two different modes. On the
side that ends at code 7 in both, the trimmed branch already reads X below
its level (OFB high) for most of the pulse, so the switch opens 1 to 1.5 ns
after the blanking ends. The blanking lasts 30.2 ns at VRECT 1.59 V, which
ends the pulse 0.8 ns before the current zero, but only 24.8 ns at 1.33 V,
which ends it at the 4.3 mA peak. The rest of each pulse then crosses the
body diode, X rises 0.57 V above VRECT, input power goes from 1189 to
1365 uW and output power from 854 to 672 uW, and VRECT stays low. Because
the blanking shortens with VDDA, any change that slows the climb after the
handover can leave fast_hot on this lower branch. The turn-on at 0.85 V
therefore needs a faster set NOR as well as a faster driver, and the
blanking's dependence on VDDA is a separate problem at fast_hot.

Timing budget from the stage reference
--------------------------------------

The ideal control of ``benches/stage.sp`` now switches smoothly: each
decision is a tanh of X minus VRECT over 5 mV, the states are products of
smooth thresholds that hold themselves once past one half, and the drivers'
pull-up and pull-down conductances never overlap. Its figures come from
saved vectors rather than behavioural nodes, and it integrates with Gear.
With hard thresholds the reverse charge at tt read 2.7, 6.7 and 14.2% for
three steps. Now a quartered step moves it by at most 0.22 points
(``signoff sim`` stage at 1.0 V with ``--at tmax=0.2n`` and ``0.05n``):

========== =================== ===================
corner     0.2 ns step         0.05 ns step
========== =================== ===================
tt         83.3%, 2.42%        83.2%, 2.53%
slow_cold  72.6%, 3.48%        72.5%, 3.70%
fast_hot   87.0%, 1.86%        86.8%, 2.05%
========== =================== ===================

Two details were needed for that. A state that stopped short of 1 left
the other side's arm creeping up through the product terms, and a driver
whose two conductances overlapped at each smooth edge cost several hundred
microwatts of gate power. With the trapezoidal rule, or with the
behavioural nodes, ngspice stopped on a time step too small at 0.05 ns
under ``signoff sim``, which runs it in its HSPICE compatibility mode. The
delay lines also take ``rel=100 abs=100``, because their breakpoints on the
fast ring stopped the fast_hot run at 0.05 ns.

We then swept the set and reset delays (``signoff sim`` stage with
``--at ton=...`` and ``--at toff=...``, 3 kOhm, default step). The table
gives PCE, reverse charge and X's overshoot at turn-on with the reset 1 ns
after X falls back.

========== ===================== ===================== =====================
set delay  tt, 1.0 V             slow_cold, 1.0 V      fast_hot, 1.1 V
========== ===================== ===================== =====================
0.5 ns     83.3%, 2.4%, 0.24 V   72.6%, 3.5%, 0.27 V   88.2%, 1.9%, 0.27 V
1.0 ns     76.9%, 5.7%, 0.28 V   72.0%, 5.2%, 0.52 V   80.4%, 6.1%, 0.39 V
1.5 ns     78.1%, 6.1%, 0.28 V   71.1%, 6.5%, 0.67 V   78.5%, 8.5%, 0.38 V
2.0 ns     79.9%, 7.3%, 0.25 V   70.5%, 8.9%, 0.68 V   79.0%, 8.5%, 0.38 V
========== ===================== ===================== =====================

With the set at 0.5 ns, a reset delay of 0.5, 1, 2 and 3 ns returns 3.3,
2.4, 5.6 and 9.4% of the charge at tt and 5.9, 1.9, 5.5 and 9.2% at
fast_hot and 1.1 V. So the ideal control meets the reverse-charge and
overshoot rows with the set within about 0.5 ns of X crossing VRECT and the
reset within about 1 ns of the current falling through zero, and misses
both from a 1 ns set on. Unlike the hard-threshold table, the figures no
longer jump between neighbouring delays, and slow_cold at 1.0 V is now
inside 5% at the best point.

Reverse charge at 1.1 V with its own search
-------------------------------------------

At tt and 1.1 V from the start, the search ends at codes 10 and 9 and the
IP gives 1.54 V, 68.5% and 12.5% of reverse charge, with X 0.75 V above
VRECT at turn-on (``signoff sim`` rectifier, tt, 1.1 V). That is no
better than the 12.2% after the EMF step from 0.9 V. At slow_cold and
1.1 V the search ends at codes 4 and 4 with 13.9%, against 22.6% after
the step. So a re-trim after DONE would help at slow_cold but would not
bring qrev_after_rise under 5% at either corner. In the fixed-code core at tt, 1.1 V and code 10
the other pump opens 5.7 ns after the current zero, X then rises through
VRECT 0.5 ns after the other gate is high, without a dead interval, and
the set takes 1.8 ns to pull the gate down (0.47 ns in the set branch,
0.44 ns in the set NOR, 0.2 ns in NA and 0.6 ns in the non-overlap gates
and output pair).

Arm on a hold timer
-------------------

The set is armed only by the other switch conducting, so after both gates
have been held high for a cycle it never fires (turn_on bench). We added
a timer that also arms the set once both gates have been high for a set
time, through a 1 uA starved pull-down like the blanking's. Three lengths
were tried.

* About 30 ns at 1.5 V: the held-off set fired after 2.5 ns at tt and
  1.4 ns at fast_hot, but the whole IP at slow_cold and 1.0 V fell from
  1.33 V and 65.5% to 1.22 V and 60.3% with 14.9% of reverse charge, and
  fast_hot at 1.1 V gave 17.3% (``signoff sim`` rectifier on a copy of the
  tree). In the fixed-code core at ss, 0 C and code 3 the timer ran out in
  half-cycles in which a pump had lost its pulse, and the set then fired on
  a stale set-branch output with X already falling below VRECT.
* About 6 ns, the few ns of the plan: the fixed-code core at ss, 0 C and
  code 3 went from 65.8% and 8.6% to 61.7% and 17.5%.
* About 85 ns at 1.5 V, longer than any gap between the pumps in normal
  operation: turn_on_after_hold is met at tt (2.5 ns) and fast_hot
  (1.4 ns), and at slow_cold it takes 7.6 ns, the driver's own delay at
  that supply. The whole IP gives 1.56 V, 74.6% and 5.3% at tt, and 9.2%
  of reverse charge at fast_hot and 1.1 V, but slow_cold at 1.0 V still
  settles at 1.22 V and 60.5% with 14.8% (same runs).

Second reset only after X has risen
-----------------------------------

In the fixed-code core at ss, 0 C and code 3 a pump was set 50 mV below
VRECT, X stayed within 30 mV of VRECT for 5 ns while the pump current
built up, and the second reset (X below VRECT once QF is high) opened the
switch before its pulse. The pulse then went through the body diode with
X up to 0.66 V above VRECT. We gated the second reset with a latch set
once X has risen above VRECT with the switch on, or after about 15 ns. The
same core fell from 1.32 V, 65.8% and 8.6% of reverse charge to 0.94 V,
32.2% and 25.3%, and tt at code 7 went from 11.2% to 14.0% (fixed-code
core runs, ss, 0 C, code 3 and tt, code 7). The change was not kept.

Turn-off branches at 4 uA
-------------------------

The sense and trimmed reset branches fall through their 1 uA sinks, so we
gave both 4 uA sinks with 16 um by 1 um input devices and a ladder of a
quarter the resistance. On the comparator bench the static levels moved
about 50 mV up (code 15 at 50 mV instead of 0 at tt), and the lag from the
static level to the trip on the 10 mV/ns ramp fell only from 66 to 58 mV
at tt. The lag is set mostly by the ramp itself, since the branch current
changes by a factor of e every n kT/q, about 36 mV or 3.6 ns of the ramp,
so four times the current takes less than 1 ns off. The sense branch would
cost 6 uA at all times against the 60 uA budget, and the reset branch
alone was not carried into the core.

The sense branch alone at 4 uA (16 um by 1 um on VBS, so that it still
trips near VRECT) should let LATE see a late turn-off within the strobe
delay, because X then drops by hundreds of mV and the node is limited by
its sink. In the whole IP it lost at every point: 1.28 V, 60.5% and 18.5%
at tt and 1.0 V (codes 12 and 12), 16.4% at fast_hot and 1.1 V, and
1.20 V and 60.1% at slow_cold and 1.0 V (``signoff sim`` rectifier on a
copy of the tree). It was not kept.

Two more facts bear on the trimmed branch. The ladder sits in the source
of the common-gate device, so with 35 to 75 kOhm there the branch's
transconductance is close to 1/R, and X 20 to 30 mV above the level moves
its current by only about 0.4 uA against the 1 uA sink. That fits the
whole-IP run in which OFB read X below its level through most of a pulse
60 to 70 mV above VRECT (driver sizing section). The trim levels also scale
with the bias current, which the bias bench gives as 0.98 uA at tt,
0.80 uA at slow_cold and 1.41 uA at fast_hot, so at fast_hot every level
is about 40% higher than on the comparator bench, which feeds an ideal
1 uA, and the blanking and QF delays are shorter in the same ratio.

Search rule at fast_hot
-----------------------

The skip-aware search ends fast_hot at 1.1 V at codes 9 and 7 with 13.0%
of reverse charge and 59.1%. On the same comparators the first build's
search, which counted cycles instead of turn-offs, ends at codes 1 and 1
with 6.0% and 60.4%, and the present search with one settling cycle fewer
ends at codes 7 and 7 with 7.6% and 63.2% (``signoff sim`` rectifier,
fast_hot, 1.1 V, on copies of the tree with the logic changed). So the
final code moves by up to eight steps with details of the search that
should not matter, because LATE reads 1 only well after the zero and the
verdict near the boundary is close to random. Neither change was kept:
the rule in the logic follows the plan, and the cure is a LATE that
answers near the zero.

Other control schemes on the stage reference
--------------------------------------------

Before building another turn-on we tried four schemes in the ideal control
of ``benches/stage.sp``, on a copy of the bench with extra parameters
(``signoff sim`` stage, 3 kOhm, tt at 1.0 V, slow_cold at 1.0 V and
fast_hot at 1.1 V).

* The IP's own arm, set only once the other pump has conducted since this
  one turned off. With the reference's 1.5 ns blanking and 1 ns reset it
  settles at 0.66 to 1.12 V and 28 to 39% at every corner and set delay:
  a set on the ring of the dead interval is reset when the ring falls
  back, and the main pulse then goes through the body diode because the
  pump cannot re-arm. In the last cycle of the tt run with the set 1 ns
  late, which we read, pump 1 lost its pulse this way while pump 2 kept
  its own. With 10 or 30 ns of blanking it works (1.59 V and
  81% at tt), which is why the IP blanks for about 30 ns.
* Long blanking with the reference's arm. With 10 to 30 ns of blanking
  the pump stays on through the ring, so X overshoots only 0.09 to 0.32 V
  at tt and slow_cold even with the set 1.8 ns late (0.36 to 0.42 V at
  fast_hot), but the ring then runs backwards through the pump and returns
  6.8 to 7.0% at tt, 8.9 to 10.0% at slow_cold and 9.7 to 23.8% at
  fast_hot.
* An earlier set level. Setting 0.1 to 0.3 V below VRECT with the set
  1 to 2 ns late keeps the overshoot near 0.13 to 0.32 V at tt but returns
  7.8 to 9.4% there, and at fast_hot a level 0.3 V down returns 50%.
* The gate following the opposite coil terminal while armed, as in the
  start-up mode, with the set then latching it. The overshoot falls to
  0.15 V at tt, but the pump also opens while X is below VRECT, and the
  reverse charge is 13 to 47%.

An arm delay of 8 ns instead of 4 ns changes little with the set at
0.5 ns, and 12 ns makes the figures erratic (12.5% at tt, up to 23.1% at
fast_hot). None of these
meets both rows with the set later than about 0.5 ns, so the next
turn-on has to be a path of that speed from X to the gate, and the
turn-off a branch that answers within about 1 ns on a 10 mV/ns ramp.
With about 44 uA of the 60 uA budget in the two drivers, such branches
can only be biased up for the few ns around each edge, as the plan's
armed set already proposes for the turn-on.

Shunt on a fast EMF step
------------------------

The limiter bench now feeds 5 mA, rising in 10 ns, into 500 pF from 1.60 V.
The first-build shunt, whose gate was driven through 500 kOhm from a
mirror with 0.2 pF on its input, could not follow that and swung VRECT
between about 1.2 and 4.3 V (``signoff sim`` limiter, every corner). Its
gate is now the diode of a 1 to 200 mirror fed by a current-mode driver,
the T2 tap is compensated like T1, and the shunt amplifier's tail is raised
while SKIP is high. The step then settles at 1.80 to 1.81 V but still peaks
at 2.25 to 2.30 V, because the shunt reaches 1 mA only 38 to 54 ns after T2
crosses REF (same runs). A capacitor from VRECT that kicked the tail with
the edge held the peak to 1.85 V, but it also biased the tail during
start-up, before the reference was up, and the shunt then held the whole IP
at 0.83 V at tt (``signoff sim`` rectifier, tt, 1.0 V), so it was removed.
The shunt device alone leaks 0.002 to 0.08 nA at 1.45 V, far inside the
plan's 0.5 uA.

Shunt loop at moderate current
------------------------------

The shunt is a feedback loop through the tap T2, the shunt pair, the mirror
nodes F and G, the shunt device and the store. The limiter bench holds it
with 0.5, 1, 2, 3 and 5 mA fed into 500 pF and 6 kOhm (row shunt_ring).
It rings there by 21 and 35 mV at tt with 0.5 and 1 mA fed, and by 39 to
81 mV at slow_cold from 0.5 to 3 mA fed, at 8 to 23 MHz, while fast_hot
and 5 mA are quiet (``signoff sim`` limiter on 41c49e5, each corner). A
copy at a tenth of the step, run to 20 us in plain ngspice in signoff's
mode, gave the same ring within 2.3%, and the bench in plain ngspice without
that mode gave 34.6 and 81.8 mV.

The store sets the loop's crossover, at 12 to 35 MHz. F and G carry only
about 1/4000 and 1/1000 of the shunt current at 1 mA, and XRG takes most
of XP's current, so G is a 500 kOhm node with about 0.1 pF on it. Their
poles, 14 to 24 MHz at 1 mA, sit at the crossover, and the phase margin is
-39 to +44 degrees from 0.5 to 5 mA fed.

One resizing was committed and left out (80d7e0b). It kept the gates on F
and G small, with XP at 4/0.7, XSH at 21/0.15 and XMD at 0.42/0.6, gave
the shorter chain twice the boosted tail so that it still reached 5 mA,
and put 5 and 10 fF of estimated wiring on F and G. The phase margin was
then 51 to 83 degrees from 0.5 to 5 mA fed at the three corners, the ring
read under 0.001 mV, and the other limiter rows held, at the cost of a
softer shunt: the EMF step peaked 0.07 to 0.09 V higher, at 2.34 to
2.37 V (``signoff sim`` limiter on 80d7e0b). In the whole IP, however,
slow_cold at 1.0 V fell to 0.72 V and 35.7% and never finished its
calibration in 2 of 7 runs of that deck with reltol from 0.8e-3 to 1.2e-3,
the sign-off run of a clean clone of 457470d among them, against none of 7
with the first sizing. At fast_hot and 1.0 V it gave 1.616 V and 70.1%
against 1.638 V and 72.4% at the same codes (``signoff sim`` rectifier on
80d7e0b, and a copy of that deck with the first sizing), and a variant
without the second boost copy ended there at codes 3 and 5 with 42.6% at
reltol 0.9e-3 (a copy of the same deck).

The cause is a restart. In every run at slow_cold and 1.0 V the first
handover fails and the POR fires again, and on the next rise REF lags VRECT
while RDY stays high, because RDYB's pull-up XRU sees only 0.1 to 0.2 V.
SKIP is then high for about 1 us and T2 sits at REF, and with the doubled
tail the pair pulled F down and turned the shunt on for 340 ns (57 pC from
VDDA against 25 pC with the first sizing, copies of the deck with REF, RDY
and SKIP saved). Driving the limiter alone with that VRECT, the first sizing
drew 5.3 pC over the restart, the doubled tail alone 502 pC and the smaller
gates alone 5.2 pC. The smaller gates without the extra tail cannot hold the
EMF step (2.23 V at tt and 2.80 V at slow_cold at its end). With 1.5 times
the tail the shunt still turned on for 126 ns of the restart (54 degrees of
margin), and with 1.3 times and XP at 6/0.7 for 49 ns (42 degrees); neither
was run in the whole IP. The restart is listed as limiter_restart, and once
RDY clears when VRECT collapses the resized loop can be tried again.

Other fixes were tried on the held cases and not kept. Degenerating the
shunt pair, with resistors in the ratio of its branch currents at the
onset, gave 61 degrees or more with the mirrors resized too, but the onset
then moved by corner, from 130 mV above the skip level at slow_cold to
62 mV at fast_hot. A larger capacitor under T2 left the margin negative
and raised the EMF peak to 2.50 V. A tail four times larger counts in the
block's current at the onset, which then read only 8 to 20 mV above the
skip level.

The phase margins come from hand AC runs of a copy of the cell, outside the
project, in signoff's mode and corner models. XP's drain is taken to G
through 1 MH and to ground through 1 F, a 1 A AC current is fed into G,
and the loop gain is minus XP's AC current over it, at an operating point
that a transient with 20 nF on VRECT settles. The resized margins include
the wiring estimates; the first sizing's carry none.

SKIP before the reference is up
-------------------------------

With the new limiter the full ``signoff run`` that CI made on the
previous submission missed
settle_cycles at slow_cold (never, against 1.3 cycles on e146f28) and
pce_min at fast_hot and 1.0 V (53.5%, codes 7 and 3). At ss and 0 C the
limiter's reference core starts late, so its comparator sees REF near 0 V
and reads VRECT as over the skip level: SKIP stayed high up to VRECT =
0.98 V on a start-up ramp and withheld every pump set after the handover
at 0.9 V amplitude, where VRECT fell to 0.825 V and calibration never
ended (``signoff sim`` rectifier, slow_cold, 0.9 V). SKIP is now gated by a
reference-ready signal: an inverter whose input is REF, with a long lvt
pull-up and a pull-down over a diode, so that it switches only near two
NMOS thresholds, when REF is close to its final 1.37 V. A start-up ramp
(0 to 1.4 V in 20 us) joins the limiter bench, with the new row
skip_startup: SKIP at most 0.1 V while VRECT rises from 0.8 to 1.2 V. It
reads 4.4e-5, 7.5e-6 and 8.7e-5 V at tt, slow_cold and fast_hot, and the
other limiter rows are unchanged (``signoff sim`` limiter, each corner).
With the gate, ``signoff sim`` rectifier gives 0.932 V, 54.9% and settling
in 1.3 cycles at slow_cold and 0.9 V (calibration still never ends, as on
e146f28), 1.5934 V and 71.9% at fast_hot and 1.0 V (codes 7 and 9), and
1.5645 V and 74.7% at tt and 1.0 V. At fast_hot and 1.0 V the two trees
differ in the codes that the search ended on (7 and 3 without the gate, 7
and 9 with it); whether SKIP rose there during start-up was not traced,
because the rectifier bench does not save it. That the operating mode
depends on such details is listed as mode_robustness.

The lossy mode of the mismatch samples
--------------------------------------

In d464ccf's sign-off run three of the five mismatch samples at tt end
near 0.88 V with about 26% PCE. We reran the five samples with the
comparators' internal nodes saved (``signoff sim`` rectifier, tt, 1.0 V,
five samples, on a copy of the tree whose bench saves them; the figures
match the sign-off run's) and read sample 4 (codes 13 and 7), which
falls, against sample 5 (the same codes, 1.48 V), which does not.

Sample 4 climbs normally to 1.41 V and DONE rises at 4.8 us. VRECT then
falls to 1.21 V at 6 us, 1.06 V at 7 us and 0.88 V from 8 us. At 5 us
one switch and at 6 us both open 4 to 6 ns after X falls through VRECT:
the trimmed branch fires 2.5 to 4 ns after X falls, once the blanking has
ended, and the driver adds 1 to 2 ns. In the settled low state (9 us,
VRECT 0.88 V) each pump opens 8.6 to 9.8 ns after X falls through VRECT,
5 ns of it from R to the gate at VDDA 0.88 V. The other pump's set
branch fires 1.5 ns after its X rises, but the set waits until the first
pump is off (the two switches never overlap), so S rises 18.7 ns after
the crossing, X rises 0.65 V above VRECT, and 25 ns of the 37 ns pulse
pass the body diode. Late turn-off delays the other pump's turn-on, the
low VDDA slows both, and the state holds itself. In the nominal run the
switches open 1.0 to 1.1 ns after X falls through VRECT, at the end of
the blanking, and in sample 5 2.4 to 2.5 ns after it, one from the end of
the blanking and one from the trimmed branch.

The low state is therefore the turn-off timing (turn_off_timing) seen
from the other side: a circuit that opens the switch within about 1 ns
of the zero at VDDA down to 0.85 V would remove it. No change was made
for this note.

Reset by the other pump's set branch
------------------------------------

Following the lossy mode above, we let the other pump's set branch end a
pulse: the second reset became RL = OAI21(SNB, OTH, QF), where OTH is the
other comparator's ON, so a switch that is still on, 5 ns after it was
set, opens as soon as the other X rises above its set level, and the other
pump's set no longer waits for it. ``signoff sim`` rectifier on a copy of
the tree, against d464ccf's sign-off run:

=====================================  ====================  ====================
run                                    d464ccf               with OTH
=====================================  ====================  ====================
tt, 1.0 V                              1.564 V, 74.7%, 5.2%  1.564 V, 74.7%, 5.2%
tt mismatch samples, VRECT (V)         0.88 to 1.48          0.94 to 1.35
tt mismatch samples, PCE (%)           25.8 to 72.5          43.2 to 65.9
tt mismatch samples, reverse (%)       8.6 to 16.2           7.0 to 18.3
slow_cold, 1.0 V                       1.333 V, 65.5%        1.334 V, 65.5%
slow_cold, 0.9 V                       0.932 V, 54.9%        0.932 V, 54.7%
fast_hot, 1.0 V                        1.593 V, 71.9%        1.607 V, 72.2%
fast_hot, 1.1 V                        1.573 V, 63.0%, 9.9%  1.494 V, 60.1%, 15.7%
fast_hot, 1.1 V, 6 kOhm                1.647 V, 53.2%        1.561 V, 46.7%
=====================================  ====================  ====================

Only one sample stays low (sample 1, 0.94 V and 43.2%, where RFP or RFN
falls to -0.54 V), and the mean PCE of the five samples rises from 43.3%
to 59.5%, but the worst reverse charge of the samples and at fast_hot
both grow, and the fast_hot search ends at later codes (11 and 9, 10 and
11 at 6 kOhm). In the fixed-code core at ff, 70 C and 1.1 V (where it
settles near 1.36 V with the bench's ideal 1 uA bias), the change moved
the reverse charge at codes 3, 7 and 11 from 20.5, 18.8 and 22.9% to
21.6, 22.0 and 22.9%, so at fast_hot it adds reverse charge of its own,
not only through the search. Those are the rows, so the change was not
kept. The
comparator, driver and turn-on benches gave the same figures with it at
each corner.

Strobes only on trimmed turn-offs
---------------------------------

The plan counts only comparator turn-offs as strobes for the search. Here
every turn-off strobes the sense latch, including those of the second
reset (X below VRECT after QF), which the code does not decide. We added a
latch TV in each comparator, set when the trimmed path (RN) resets the
switch and cleared by the next set (S), and made the sense latch's strobe
NAND(GD, EN, TV). A trial that sees fewer than four strobes then clears
its bit, so a code whose trimmed level never acts moves earlier. Variant A
had the latch's PMOS on S at 0.84 by 0.35 um, variant B at 0.42 by 0.35 um
to load S less. ``signoff sim`` rectifier on a copy of the tree, against
d464ccf's sign-off run (VRECT, PCE, reverse charge):

==========================  ======================  ======================  ======================
run                         d464ccf                 A                       B
==========================  ======================  ======================  ======================
tt, 1.0 V                   1.564, 74.7, 5.2        1.563, 74.5, 5.2        1.563, 74.5, 5.2
X above VRECT, tt (V)       0.30                    0.32                    0.31
mismatch samples, VRECT     0.88 to 1.48            0.85 to 1.43            0.90 to 1.44
mismatch samples, PCE       25.8 to 72.5            21.0 to 71.1            28.6 to 72.0
mismatch samples, reverse   8.6 to 16.2             5.6 to 15.8             4.9 to 17.4
slow_cold, 1.0 V            1.333, 65.5, 16.0       1.328, 64.4, 18.3       1.183, 55.3, 21.3
slow_cold, 0.9 V            0.932, 54.9, 1.6        0.933, 55.0, 1.7        not run
fast_hot, 1.0 V             1.593, 71.9, 6.6        1.571, 70.9, 6.6        1.520, 62.0, 11.3
fast_hot, 1.1 V             1.573, 63.0, 9.9        1.552, 63.1, 7.4        1.577, 64.6, 6.6
fast_hot, 1.1 V, 6 kOhm     1.647, 53.2, 25.2       1.636, 49.7, 22.1       not run
==========================  ======================  ======================  ======================

Both cut the reverse charge at fast_hot and 1.1 V (to 7.4 and 6.6%), and
each left two samples low (0.85 to 0.99 V) instead of three. But the set path carries the
latch's extra gate: X's overshoot at tt went from 0.30 to 0.31 and 0.32 V,
over the 0.3 V that d464ccf meets there. The turn-on delay at slow_cold
and VDDA 0.85 V went from 38.2 to 38.7 ns with A (turn_on bench), and
code 0's turn-off moved 0.05 to 0.13 ns later (comparator bench). B, whose
only difference is the smaller PMOS, dropped slow_cold at 1.0 V to 1.18 V
and 55.3%, below pce_min, so the outcome still turns on details of this
size (mode_robustness). Neither was kept. The strobe rule should come back
with the faster turn-off that the control rows need, with the latch
cleared from a node off the set path.

Skip level during calibration
-----------------------------

Until DONE rises the skip level should sit near 1.4 V, so that early trial
codes cannot put more than 1.95 V on the idle charge switch. A lower tap on
the divider cannot give that level from REF, because REF (1.37 V) needs
about 0.1 V of headroom and sags just where the level must be read. With
T1 at 0.99 of VRECT the skip comparator saw T1 above a sagging REF from
VRECT = 1.2 V on and skipped every pulse (limiter bench, first try). The
limiter therefore has a second reference branch, RCAL, on six units of R2
and its own PNP (about 1.16 V), which sags only below about 1.26 V where T1
is lower still. A PMOS pair selects RCAL while DONE is low. The limiter
bench reads the level with DONE low at 1.384 V at tt, 1.410 V at
slow_cold and 1.357 V at fast_hot (``signoff sim limiter``), with the
other limiter rows unchanged. The top level still holds DONE at VDDA,
because the comparator now in the IP was not run with the lower level.

The next pump comparator
------------------------

``cells/pump_comparator.sp`` puts together three blocks, each on its own
bench:

* ``gate_driver`` holds the set branch, its arm, a prime latch, the switch
  state, the driver, the enable delay and the start-up gate mode. The set
  branch idles at 1.5 uA and comes up to about 20 uA once the other gate
  has risen. The prime latch is set once the branch reads X below VRECT with
  no skip, and only then can a set fire, so a skip that ends with X above
  VRECT fires nothing. The branch output goes through NA and NG to the gate.
* ``turn_off`` is the trimmed branch: a 90 um lvt common-gate input with no
  resistor in its source, a cascode, 20 uA only after the blanking, a
  1.5 uA standby sink while the switch is on, and a trim that removes
  segments of the reference diode and adds small sinks to its current. The
  blanking is a 1 uA ramp on a small capacitor read against a PMOS
  threshold below VDDA.
* ``late_latch`` is a StrongARM comparator of X against VRECT, strobed
  through an RC about 1 ns after G rises, only when TV (set by the trimmed
  branch's OFF) and EN are high, followed by an SR latch and the toggle
  flip-flop.

Its block rows are in ``signoff/iroboost.toml`` and in the table of the
README. Two problems of the first cut were found only in the whole IP. The
prime waited for the arm, so after a late turn-off of the other pump X rose
within about 1 ns of GO, before the armed branch could read it low, and the
pump was never set in that half-cycle (fixed-code core at tt, hand run).
The prime now follows X below VRECT at any time, and the arm gates the set
in NA. And with the set trip 40 mV below VRECT on the bench (70 mV in the
whole IP), a slow approach of X that never crossed VRECT set the pump and
held it backwards for the whole blanking (fixed-code core at tt, code 8:
12.9% reverse charge). The trip now sits near VRECT, which costs
0.58 ns of turn-on delay at tt against 0.47 ns.

The next comparator in the whole IP
-----------------------------------

The whole IP was run with ``pump_comparator`` and the late latches in place
of the present comparator and sense latch. The figures come from plain
ngspice runs of the decks that ``signoff sim rectifier`` writes, with the
cells of the working tree, at 3 kOhm:

=================================== =============== =============== =================
attempt                             tt, 1.0 V       slow_cold, 1.0  fast_hot, 1.0 V
=================================== =============== =============== =================
first cut (signoff sim)             1.44 V, 65.5%,  1.31 V, 59.2%,  1.05 V, 36.2%,
                                    5.8%, 60.6 uA   9.4%            6.2%
20 uA branch, code levels raised    1.45 V, 67.4%,  1.33 V, 61.5%,  1.03 V, 37.7%,
                                    5.7%, 59.5 uA   7.8%            5.1%
blanking 40% longer                 1.51 V, 68.9%,  1.33 V, 61.0%,  1.11 V, 42.3%,
                                    5.4%, 65.0 uA   8.6%            6.1%
turn-off on a falling crossing,     1.50 V, 68.8%,  1.32 V, 60.8%,  1.28 V, 54.2%,
with a timed fallback               5.8%, 65.3 uA   9.6%            7.1%
=================================== =============== =============== =================

Each cell gives VRECT, PCE, reverse charge and, at tt, the VDDA current.
At tt the turn-on is fixed: X overshoots VRECT by 0.11 to 0.12 V at
turn-on in the last two attempts, against 0.30 V with the present
comparator. But fast_hot collapses. At fast_hot the pump current after a
set rises on the ring, falls into a valley 6 to 7 ns later and then rises
again with the main pulse. The blanking ends in that valley, where X is
below every code's level, so the trimmed branch opens the switch and the
rest of the pulse crosses the body diode (fixed-code core at fast_hot and
1.0 V gives 0.90 to 1.35 V for codes 4 to 15). A longer blanking misses
15 ns at slow_cold and 0.85 V, and turning off only on a falling crossing
of the level helped at 1.0 V but not at 1.1 V (1.17 V, 38.4%), and
lengthened the blanking and the lag on the block bench. The VDDA current
at tt is also over the 60 uA limit. These three attempts leave pce_min at
fast_hot and iq_max at tt below their limits, both of which the present
comparator meets, so the IP keeps the present comparator for now. The
turn-off branch is kept in its level-triggered form, which meets its own
rows at every corner.

What the current does in the fast_hot valley
--------------------------------------------

The fixed-code core with ``pump_comparator`` and the late latches in place
of the present comparator (``signoff sim`` on a copy of
``benches/fixed_code.sp`` wired for them, with the committed cells, at
fast_hot, 1.0 V and codes 4, 8, 12 and 15) gave 0.90, 1.01, 1.12 and
1.35 V. We plotted the last cycle of the code 15
run. Each set comes about 0.45 ns after X crosses VRECT, with X already
0.2 to 0.24 V above it, so the pump first passes a spike of about 3.5 mA.
The spike dies out within about 6 ns, and the pump current falls to about
zero before the main pulse builds up. Pump 1's current stayed just above
zero there and it carried the pulse (50 pC). Pump 2's blanking ended in the
valley, its trimmed branch opened the switch, X2 then rose more than
0.3 V above VRECT, and the device (channel and body together) passed only
about 0.1 mA for the rest of the half-cycle, 32 pC in all. At code 8 a
set also fired on a ring peak that only just crossed VRECT, and the pump
then carried up to 0.75 mA backwards until its turn-off about 9 ns
later. A diode would stop at
the valley's zero and conduct again when the main pulse lifts X above
VRECT. The ideal control of ``benches/stage.sp`` does the same: it re-arms
both pumps once both gates have been off for 4 ns, so a pump that stops in
the valley is set again on the main pulse. ``gate_driver`` cannot set twice
in one half-cycle, because its READY latch needs the other pump to conduct
after each set. A second set of the same pump after a turn-off in the
valley, gated as the stage's arm is, is therefore the next thing to try.
It was not tried in this build, whose record of attempts on the whole IP
is the table above.

The held-code sweep at three corners
------------------------------------

``make sweep`` ran codes 0 to 15 on the core with the present comparator
and sense latch, at tt and slow_cold at 1.0 V and at fast_hot at 1.1 V,
3 kOhm (``signoff sim fixed_code``, six runs at a time). The table gives,
for each corner, the code at which LATE first reads 1 on at least half of
the strobes, the code of least reverse charge, and the turn-off time from
the current zero (mean over the last 10 cycles) at those codes:

=========== ========= ================== ============================== ==============
corner      LATE flip least reverse      turn-off from the zero         X crossing to
                      charge             (flip code, best code)         gate
=========== ========= ================== ============================== ==============
tt          10        7 (9.6%, 73.2%)    +4.97 ns, +2.72 ns             1.85 to 2.34 ns
slow_cold   0         2 (7.9%, 61.9%)    +3.94 ns, -2.14 ns             2.6 to 4.4 ns
fast_hot    0         1 (17.4%, 58.0%)   +5.39 ns, +5.09 ns             1.68 to 1.88 ns
=========== ========= ================== ============================== ==============

So LATE flips within one code of the least reverse charge only at
fast_hot, and there only because LATE already reads 1 on about half of
the strobes at code 0. At tt codes 0 to 7 all open the switch 2.7 to
2.8 ns after the zero, because the blanking outlasts the pulse, and the
sense latch still reads 0 at code 9, 4.5 ns after it. At slow_cold and
fast_hot LATE reads 1 on a share of the strobes from code 0 on and the
turn-off times spread by several nanoseconds from cycle to cycle. The
check fails at tt and slow_cold, as the review of the control build
predicted for a LATE read from the 1 uA sense branch (finding 29). The
plot is ``doc/fixed_code_sweep.png``. The held codes enter the start-up
mode until 3 us and hold the code from the start, so the fixed-code core at
tt and code 10 settles at 1.33 V and 64.4%, below the calibrated IP at the
same codes (next section).

The whole IP against the stage reference
----------------------------------------

At tt, 1.0 V and 3 kOhm the whole IP gives 66.5% with codes 10 and 10
(``signoff sim`` rectifier with the deck's 0.25 ns step; 74.7% with codes 7
and 7 at the former 0.5 ns, section "Reproducibility under signoff"), and
the stage under ideal timing 83.3% (``signoff sim`` stage). We gave the
stage's ideal control the present comparator's timing from the held-code
sweep (``signoff sim stage --corner tt --at vdd=1.0`` with ``--at ton=...``
and ``--at toff=...``) and compared it with the fixed-code core:

=============================================== ======= ========= ======== ===========
case                                            PCE     reverse   VRECT    gate or
                                                        charge             VDDA power
=============================================== ======= ========= ======== ===========
stage, set 0.5 ns, reset 1 ns                   83.3%   2.4%      1.520 V  46.6 uW
stage, set 1.86 ns, reset 1 ns                  79.8%   7.1%      1.548 V  44.6 uW
stage, set 0.5 ns, reset 2.7 ns                 76.4%   8.4%      1.488 V  80.8 uW
stage, set 1.86 ns, reset 2.7 ns (code 7)       75.5%   9.4%      1.485 V  58.3 uW
fixed-code core, code 7                         73.2%   9.6%      1.491 V  76.4 uW
stage, set 2.10 ns, reset 4.97 ns (code 10)     54.4%   15.7%     1.102 V  31.1 uW
fixed-code core, code 10                        64.4%   17.2%     1.325 V  51.1 uW
whole IP, calibrated to codes 10 and 10         66.5%   15.4%     1.361 V  58.5 uW
=============================================== ======= ========= ======== ===========

The set and reset delays are the held-code sweep's means at tt: X
crossing VRECT to the gate, and the turn-off from the current zero. The
fixed-code core's VDDA power is its VDDA current times VRECT. The terms, in
points of PCE at tt:

* Timing at the best code. With code 7's timing the stage loses 7.8
  points: 3.5 for the late set alone and 6.9 for the late reset alone.
  With the set late, the ring's reverse pulse at each turn-on is most of
  the reverse charge (section "Where the reverse charge at tt comes
  from"). With the reset late, the ideal drivers' power rises from 46.6
  to 80.8 uW, so the gates switch more often in a cycle; which edges
  these are was not read.
* The control's own current. At code 7 the fixed-code core draws 51.3 uA
  from VDDA, 76.4 uW, against the 58.3 uW that the stage's ideal drivers
  spend with the same timing. The 18.1 uW more, over its 1012 uW input,
  is 1.8 points, which takes 75.5% to 73.7%, 0.5 points from the
  fixed-code core's 73.2%.
* The search ends three codes late. The fixed-code core at code 10, where
  the switch opens 5.0 ns after the zero, gives 64.4%, 8.8 points under
  code 7. The sense latch reads 0 up to code 9 (section "The held-code
  sweep at three corners"). The stage with code 10's delays gives only
  54.4%, 10 points under the fixed-code core at that code. Its ideal
  control re-arms both pumps 4 ns after both gates are off, which the
  present comparator does not do, and a reset 5 ns late leaves such a
  re-armed pump a reverse ring to set on. We did not read its gates to
  confirm this, so the chain goes through the fixed-code core here.
* The start. The calibrated IP at codes 10 and 10 settles 36 mV higher
  than the fixed-code core at code 10, 2.1 points better. The two benches
  start differently (the fixed-code core enters the start-up mode until
  3 us and holds its code from the start), and the IP's operating mode
  depends on how it is started (pending mode_robustness). This term was
  not split further.

So the gap of 16.8 points is 7.8 points of the present comparator's
timing at its best code, 1.8 points of its current above ideal gate drive,
0.5 points of residual, and 8.8 points for the search ending three codes
late, less 2.1 points that the calibrated start gains. The next comparator
aims at the first term and its late latch at the fourth.

Reproducibility under signoff
-----------------------------

``signoff sim`` runs ngspice with its own start-up file, which sets
``ngbehavior=hsa``, and a plain ``ngspice -b`` run of the same deck does not
read it. We ran the nominal tt deck (1.0 V, 3 kOhm) both ways on this tree,
then repeated it with the maximum step changed in a copy of the deck that
``signoff sim rectifier`` writes. The signoff-mode copies were run with
``SPICE_USERINIT_DIR`` set to the run's ``spice`` folder, the plain ones with
an empty start-up folder and an empty HOME:

========== ============================== ==============================
max. step  signoff's mode (hsa)           plain ngspice
========== ============================== ==============================
0.5 ns     7, 7: 1.564 V, 74.7%, 5.17%    7, 7: 1.572 V, 74.9%, 6.43%
0.25 ns    10, 10: 1.361 V, 66.5%, 15.4%  7, 7: 1.572 V, 75.0%, 6.46%
0.2 ns     10, 10: 1.361 V, 66.5%, 15.4%
0.1 ns     10, 10: 1.361 V, 66.5%, 15.4%  7, 7: 1.572 V, 74.9%, 6.46%
========== ============================== ==============================

The 0.5 ns signoff-mode row is ``signoff sim rectifier --corner tt --at
vdd=1.0``, and the plain one is also what ``make typ`` gave then. ``make
typ`` and ``make code`` now write a start-up file that sets signoff's mode,
and ``make typ`` on 06bb672 gives the sign-off run's 1.361 V, 66.5% and
codes 10 and 10. The two modes
agree on the codes at 0.5 ns and not below it. Each column converges by
0.25 ns, but on a different outcome. The modes differ in
how the kit's models take a device with several fingers. An operating point
of single devices (the kit's tt library, ngspice 45) gives the
same current in both modes for a device without ``nf``, but 6.05 against
6.42 uA for ``pfet_01v8`` W = 24, L = 0.15 with ``nf=4`` at VGS = -0.6 V
and VDS = -1.0 V. The on-resistance of the pump and charge devices (``nf``
16 and 64) differs by about 2%. Every power device and driver output here
has fingers, so the two modes do not simulate quite the same circuit.

The search turns such small differences into different codes. Its first
trial is code 8. In the held-code sweep at tt, code 8 opens the switch
4.0 ns after the current zero, where the sense latch reads 0 on every
strobe, and code 10 opens it 5.0 ns after, where it reads 1. During
the calibration, with VRECT still rising, the same trial read LATE in the
0.5 ns run and cleared bit 3 (then 4, 6, 7), and read no LATE in the finer
runs (then 12, 10, 11, 10). The other corners at the corner's own
amplitude and at 1.0 V, in signoff's mode with 0.5, 0.25 and 0.1 ns:

================== ===================== ===================== =====================
point              0.5 ns                0.25 ns               0.1 ns
================== ===================== ===================== =====================
fast_hot, 1.0 V    7, 9: 1.597 V, 71.9%  7, 7: 1.536 V, 61.7%  7, 7: 1.592 V, 68.9%
fast_hot, 1.1 V    7, 7: 57.1%, 12.6%    7, 7: 64.2%, 7.2%     10, 7: 62.8%, 12.2%
slow_cold, 1.0 V   3, 3: 1.333 V, 65.4%  3, 7: 1.334 V, 65.5%  3, 3: 1.333 V, 65.4%
slow_cold, 0.9 V   4, 4: 0.932 V, 1.6%   4, 4: 0.932 V, 1.8%   4, 4: 0.931 V, 1.9%
================== ===================== ===================== =====================

Each cell gives the two codes, then the figures of the rows read at that
point: VRECT and PCE at 1.0 V, and at the corner's own amplitude PCE and
reverse charge at fast_hot, VRECT and reverse charge at slow_cold.
slow_cold barely moves. fast_hot does not converge: at 1.0 V the same
codes give 61.7% at 0.25 ns and 68.9% at 0.1 ns, 0.125 ns gives 71.9%
(codes 7 and 9), and plain ngspice at 0.25 ns 72.3% (codes 9 and 7), so
pce_min's worst figure is the lowest of these five runs, and the operating mode
itself, and not only the code, depends on numerical detail there
(mode_robustness). No row changes its status over these runs: vrect_min and
pce_min hold (lowest 61.7%), and qrev_max misses at tt and fast_hot. The rectifier deck now uses 0.25 ns, where tt has
converged in signoff's mode, at about the same run time. The figures of
the README are from that step. The step does not make fast_hot converge.
The late latch, which decides on X against VRECT 1 ns after the gate
rises, is the fix for the search, and the mode dependence at fast_hot
stays open (step_convergence, mode_robustness).

We then ran the other points of the rectifier bench at 0.1 ns, copies of
the decks of the signoff run on 06bb672 in signoff's mode, against that
run's 0.25 ns figures (codes, VRECT, PCE and reverse charge):

=========================== ============================= =============================
point                       0.25 ns                       0.1 ns
=========================== ============================= =============================
tt sample 1                 10, 2: 0.888 V, 25.8%, 12.8%  10, 2: 0.892 V, 27.4%, 12.3%
tt sample 2                 15, 15: 1.347 V, 65.5%, 16.1% 15, 15: 1.344 V, 65.3%, 16.1%
tt sample 3                 5, 0: 1.334 V, 67.4%, 8.3%    6, 2: 0.892 V, 27.5%, 12.4%
tt sample 4                 13, 7: 0.875 V, 24.1%, 12.3%  11, 7: 1.103 V, 48.5%, 17.5%
tt sample 5                 14, 7: 1.461 V, 71.9%, 9.7%   13, 7: 1.476 V, 72.5%, 8.5%
tt, EMF 0.9 to 1.1 V        5, 6: 1.533 V, 64.2%, 11.8%   4, 4: 1.573 V, 72.3%, 5.5%
tt, EMF 1.1 to 0.9 V        8, 8: 0.946 V, 38.2%, 10.2%   8, 8: 0.932 V, 38.9%, 11.2%
slow_cold, EMF 0.9 to 1.1 V 3, 7: 1.296 V, 59.1%, 15.0%   3, 7: 1.037 V, 33.3%, 13.2%
slow_cold, EMF 1.1 to 0.9 V 4, 4: 0.927 V, 54.7%, 1.6%    8, 8: 0.923 V, 54.4%, 1.5%
fast_hot, EMF 0.9 to 1.1 V  7, 7: 1.589 V, 63.7%, 9.8%    3, 5: 1.531 V, 62.7%, 5.8%
fast_hot, EMF 1.1 to 0.9 V  7, 7: 1.228 V, 63.4%, 5.1%    4, 12: 0.984 V, 46.0%, 10.2%
fast_hot, 1.1 V, 6 kOhm     7, 11: 1.642 V, 52.9%, 25.7%  11, 13: 1.556 V, 47.7%, 26.8%
=========================== ============================= =============================

Only samples 1, 2 and 5 and the two falls of the EMF at tt and slow_cold
keep their figures, the last at other codes. Two samples change mode (3 falls to 0.89 V, 4 rises to 1.10 V), and the EMF
steps move by up to 0.26 V and 26 points. The status of each row is the
same at both steps: qrev_mismatch, samples_settle, qrev_after_rise,
qrev_after_fall and vrect_after_fall miss at both (vrect_after_fall at
0.92 to 0.98 V), and vrect_max holds (1.56 and 1.64 V). So, with the
present comparator, the calibrated IP's figures away from tt are not yet
figures in the sense of the plan: they move with the step because the
search and the operating mode turn small numerical differences into
different outcomes.

The comparators on the drawn core
---------------------------------

The core is drawn by ``layout/core.py`` (power stage by
``layout/power_stage.py``, comparator by ``layout/comparator.py``). Both are
DRC clean in Magic's full rules and the kit's KLayout deck and match their
schematics in LVS (``signoff run signoff/core.toml`` on 7e297d7). The
comparator is drawn from its own schematic as two device rows over one
wiring channel, so every pin reaches its net through a column and a met3
track. That costs the comparator's nodes 14 to 50 fF of wiring each, where
their gates and junctions are 1 to 6 fF. The common-gate outputs (ONO, SNO,
OFO) carry 14 to 18 fF, the set node S 33 fF, the state Q 51 fF and the
enable ENI 98 fF.

With both comparators extracted and the calibration running, the IP never
reaches DONE at any corner: after each reset release VRECT falls until the
POR fires, the start-up mode lifts it again, and the IP restarts from reset
again and again. With the code held it falls into a low mode at the
handover instead. We ran the fixed-code bench at tt, 1.0 V and code 8
(signoff sim, the extracted core in a scratch configuration) and read the
comparator's nodes from copies of its deck:

=========================================== ================= ==============
run                                         VRECT, PCE        note
=========================================== ================= ==============
schematic comparators                       1.399 V, 69.2%
extracted, first channel layout             0.597 V, 25.5%    attempt 1
extracted, slow nodes kept in one row       0.602 V, 24.4%    attempt 2
the same, its wiring scaled to 25%          0.621 V, 23.8%
the same, without the comparators' wiring   1.378 V, 67.8%
extracted, supply pins strapped to taps     0.600 V, 24.1%    attempt 3
=========================================== ================= ==============

The first five runs have the power stage as schematic with the estimated
wire loads of that time, and the last has the whole core extracted. After
the handover every step of the comparator runs three to five times
slower than on the schematic. ONO rises 3.8 ns after X1 crosses VRECT
(0.5 ns on the schematic), SNO and OFO fall 8.6 and 10.6 ns after X1 falls
below it (3 ns), and each gate of the reset path takes about 2.5 ns, so G1
rises 27 ns after X1 falls below VRECT and the next set is missed. VRECT
then falls from the start-up mode's 1.03 V to 0.60 V, where the logic is
slower still. Keeping only the wiring of the arm and set nets, or only that
of the blanking nets, left 1.31 V and 1.17 V. Leaving out the wiring of IB,
the common-gate outputs, the ladder, the enable path or the starved delays
did not restore the IP on its own, so no single net is the cause. Doubling
the branch currents, with wider inputs, shorter ladder segments and a
smaller blanking capacitor, broke the schematic itself (0.62 V), and was
not kept. The core bench (``benches/core.sp``) shows the same on the core
alone (``signoff run signoff/core.toml`` on 5b5ec30, and its deck by hand on
the schematic): comparator 1 opens 7.3 ns after X1 falls through its static
level on the schematic and 16.6 ns after on the extracted core, where that
level at code 8 reads -4.3 mV against +28.4 mV, so the trimmed branch never
acts before X1 is below VRECT. Its set takes 9.2 ns against 3.2 ns.

So the IP simulates the drawn power stage, merged back into its six devices
by ``tools/merge_fingers.py``, with the comparators as schematic and the rest
of the drawn core's wiring on the switching nets (the links and the
comparators' own nets on X, G, RFP and RFN, read from the core's extraction
less the power stage's). The comparator needs a drawing with local wiring
on its slow nodes, gates sized for the loads that such a drawing leaves, or
both, before the whole core can be simulated as drawn (comparator_drawn).
The power stage costs 1.1 points under ideal timing at tt (82.2% against
83.3% on its schematic, stage bench).

With the drawn power stage we ran the 1.0 V points again from copies of the
decks of the run on 7e297d7, once at half the step (0.125 ns, signoff's
mode) and once in plain ngspice at the deck's 0.25 ns:

========== ============================ ============================ ============================
corner     0.25 ns, signoff's mode      0.125 ns, signoff's mode     0.25 ns, plain ngspice
========== ============================ ============================ ============================
tt         7, 7: 1.561 V, 74.1%, 5.2%   7, 7: 1.561 V, 74.1%, 5.3%   7, 7: 1.569 V, 74.4%, 6.7%
slow_cold  3, 3: 1.345 V, 64.9%, 15.8%  3, 3: 1.348 V, 65.5%, 12.8%  3, 3: 1.333 V, 65.0%, 16.2%
fast_hot   7, 7: 1.638 V, 72.4%, 5.7%   7, 9: 1.565 V, 70.7%, 6.2%   7, 8: 1.629 V, 69.2%, 8.0%
========== ============================ ============================ ============================

tt and slow_cold now keep their codes and their PCE within 0.6 points both
ways, and tt no longer ends three codes apart between the two modes. fast_hot
still moves one of its codes by two steps at half the step, so the
calibrated figures there are not yet converged (step_convergence), though
vrect_min and pce_min hold with at least 4.9 points of margin in all nine
runs. In the last two cycles of the fast_hot run at its own 1.1 V, X1 rises
0.53 V and X2 0.39 V above VRECT at turn-on, and X1 stands 2.16 V above RFN,
so the two half-cycles still differ (codes 7 and 9) and the overshoot and
device-voltage rows stay listed.

