Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.

Well-junction diode models stall the transient
----------------------------------------------

The kit's sky130_fd_pr__model__parasitic__diode_pw2dn (p-well to deep n-well) and
sky130_fd_pr__diode_pw2nd_05v5 (n+ to p-well) drew 1.3 to 4.6 uA of false mean current when reverse
biased in a transient, against femtoamperes at DC, and drove the time step below its floor ("timestep too
small" 2 us into the ring bench). The pump's output collapsed to 0.7 V. The well junctions of the
dynamic-threshold devices are therefore estimated capacitances from the kit's junction figures
(0.38 fF/um² and 0.374 fF/um for p-well to deep n-well), written beside the devices. Their leakage is
not modelled.

The short NMOS, not the PMOS, is the weak device
------------------------------------------------

The plan expected pfet_01v8_lvt to be the weak device at 0.30 V. The device table (doc/devices.rst)
shows the opposite in this kit: nfet_01v8_lvt at L 0.15 carries 0.0094 nA per square at ss 0 C, five
hundred times less than pfet_01v8_lvt at L 0.35, because of the halo implants' reverse short-channel
effect. The NMOS switches and drivers are therefore long (L 0.5 to 1) and dynamic-threshold.

Slow output with source-bodied CCVD PMOS
----------------------------------------

With L 0.35 PMOS switches whose n-well sat on the stage output, the pump alone gave 1.235 V at ss 0 C and
0.30 V input, about 60 mV lost a stage across the PMOS. Dynamic-threshold PMOS at L 0.5 (n-well on gate)
give 1.377 V in the same bench and leak less when off.

Forward-biased bodies at 70 C
-----------------------------

The body-on-gate NMOS of the pump at W 40, L 0.5 drew 22 nA a device of junction current at ss 70 C and
0.35 V. The NMOS moved to L 1, which gives 55% more on-current per micrometre at the same junction area,
and W 30.

Non-overlap generator latched at typical
----------------------------------------

In the first whole-circuit run (settle, tt, 0.30 V) ph1 stayed high and ph2 low. The ring's output swung
only 0.10 to 0.29 V, because its L 0.35 PMOS were 30 times stronger per square than its L 1 NMOS at 0.30 V,
so the clock inverter and NOR gates never saw a valid low. The first cut had also been sized against
200 pF to ground for each phase, while the CCVD's top plates ride with the bottom plates and the drivers
carry only the transferred charge and the bottom-plate parasitic. The logic was rebalanced with
dynamic-threshold NMOS, and the drivers were resized against the real pump.

Clock phases swallowed by a slow driver chain
---------------------------------------------

With a six-stage taper behind each NOR gate and the NOR gates waiting on the other phase's final gate,
the loop from a clock edge to the other phase's rise took about two microseconds at tt and 0.30 V,
longer than the ring's half period. One phase never rose. The chain was cut to a NOR gate, one
inverter and the final stage, the NOR gates now wait on the other phase itself, and 32 fF MIM loads on
the ring's stages keep its half period above the chain's delay. The phase's fall through the final NMOS
must finish before the other phase starts, so the dead time is long (20 to 30% of the half period).

PMOS off current against NMOS on current at ff 70 C
---------------------------------------------------

At ff 70 C a plain L 0.35 PMOS leaks 48 nA/um when off, against 71 nA/um from a dynamic-threshold
NMOS at L 0.5 that is on. Gates with single, wide pull-ups never pulled low there (a held ring node
at 0.24 V on a 0.28 V rail). Every logic NMOS is now several times wider than the PMOS above it, and
the ring's pull-ups are dynamic-threshold PMOS at L 0.5, whose on current at ss 0 C is twice its off
current at ff 70 C instead of a fifth.

Body junctions of wide dynamic-threshold devices at 70 C
--------------------------------------------------------

A dynamic-threshold NMOS forward-biases its source and drain junctions by its gate voltage. At 70 C and
0.35 V that is about 1 nA per micrometre of width for each junction, so the first drivers with
200 um final NMOS drew near 1 uA from vin at ff 70 C, and the input sagged 17 mV behind the 10 kΩ
source. The final NMOS is now 120 um. This loss is still the main cause of the low efficiency at 70 C
and is not fixed in this cut.

Reversion during the dead time at the slow corner
-------------------------------------------------

At ss 0 C the phases rise in about 10 us and the dead time lasts several microseconds of a 32 us half
period. While both phases are low, both PMOS of each doubler conduct backwards, and the pump lost
ground against the 1 nA load from the proportional start. Wider NOR pull-ups and a wider final PMOS
shortened both. The settled output at the slow corner is still below the specification's limit.

Slow stop comparator against 20 pF of storage
---------------------------------------------

The stop comparator takes about 120 us at tt and nearly 1 ms at ss 0 C. With 20 pF of storage and 25 nA
of load vstore falls 1.4 mV/us, so the regulation sawtooth runs from about 1.16 to 1.51 V instead of the
planned 1.40 to 1.50 V, and at 0 C v_ok falls when vstore drops through its falling trip. With the 1 nF
storage of the application the same delay costs 50 times less. The second cut of the detector fixes it
(the two entries that follow, and doc/design.rst).

Detector bias spread with the corners
-------------------------------------

In the first cut the comparators' tails were mirrored from a native device at zero vgs. That is a
subthreshold current, and it fell ten times from tt to ss at 0 C: the whole detector drew 0.30 nA at
1.5 V there, each tail 41 pA. The stop comparator needed nearly 1 ms, and at the 10 V/s of the trip
bench that delay added up to 55 mV to v_ok's 65 mV of static hysteresis (120 mV against 90 mV, ten of
thirty samples). The hysteresis switched divider units, whose new share settles through the divider's
own current, also milliseconds at 0 C. The second cut biases the comparators from a beta multiplier
whose resistor is a long triode PMOS with its gate on vss, which moves about 1.3 times from ss at 0 C to
ff at 70 C. Its hysteresis is a few units of the tail current, switched onto the first stage's output
node, so it acts at once and is a ratio of like devices.

v_ok and stop followed a collapsing store
-----------------------------------------

In the first cut, every pull-up of the second stages and the output logic was limited by the same bias,
and MIM capacitors tied the second-stage nodes to vstore. When vstore fell faster than the comparator
decided, the bias fell with it and the outputs stayed where they were (FR8: v_ok high while vstore
fell to 0.23 V at ss 0 C in the settle bench). In the second cut the second stages pull down through an exponential NMOS
on the falling edge, a hold signal gates both outputs and clamps both second stages low while the
reference is not ready or vstore is below about half a volt, and both output inverters have a weak L 4
pull-up, so that below about 0.3 V their NMOS still wins at 70 C.

Comparator gates dragged the reference
--------------------------------------

vref is held by nothing stronger than the diode's conductance, about 0.4 nS at ss 0 C. The first cut
also coupled it to vstore through 30 fF so that a supply step landed it near its level, and the input
pairs couple it to their tail nodes through the gate-to-well capacitance. On a falling ramp both
pulled vref down with vstore: at 100 V/s and ss 0 C, stop fell about 100 mV late and v_ok not before
vstore reached 1.0 V. The coupling to vstore is gone, 0.29 pF holds vref to vss, the reference current is
doubled and the v_ok pair shrank to W 2, L 4. With an ideal vref in place of the reference, stop's delay
at 0.3 V/ms and ss 0 C was 40 us against 47 us with 0.29 pF in the version where this was checked.

Reference not ready after a supply step
---------------------------------------

Without the coupling, vref charges from the native current alone, 13 pA at ss 0 C, and meanwhile the
comparators read vstore as above both trips: on the trip ramp at ss 0 C, v_ok rose at 1.06 V. The
flag su compares a copy of one reference branch with copies of the diode and is high until vref is
within about n*ut*ln2 of its level. While it is high, start pulls vref up from vstore, so that vref
settles from above, and hold keeps both outputs low.

Bias multiplier at rest
-----------------------

The beta multiplier also rests at zero current. After a step of vstore to 1.30 V at tt the bias
crawled up from leakage for more than 2 ms, with bs still at vstore, and v_ok never rose. A native
device at zero vgs now feeds bn a few percent of the bias current, so that the zero state does not
hold, and start pulls bp down after a step.

Native pull-ups stop a few tenths of a volt up
----------------------------------------------

A flag node pulled up by a native device at zero vgs stops at 0.3 to 0.4 V against any leakage,
because its source is the node itself and the body effect turns it off. Read by a plain inverter,
the bias flag of one version looked low while the bias was off. The flag is now squared by two
inverters, and the bias start no longer depends on a flag alone.

Hold leaked high at 70 C
------------------------

At ff 70 C the off current of hold's L 4 lvt pull-ups exceeded its bias-limited pull-down, hold crept
up to 0.75 V as vstore fell, and its clamp pulled v_ok down at 1.26 V. The pull-up is L 8 and the
limiter eight bias units.

Trapezoidal ringing on the logic nodes
--------------------------------------

ngspice's default trapezoidal rule rang on the detector's logic nodes of a few femtofarads and drew
false spikes: v_ok reached 0.99 V for a few nanoseconds after a step of vstore to 1.0 V at ff 70 C,
where the same run with gear integration stays below 0.02 V. The detector benches and the trim
search's decks set method=gear.

DC sweep lost the hysteresis
----------------------------

A DC sweep of vstore from 1.55 V down took about five minutes, failed gmin stepping at most points and
returned v_ok's falling trip at its rising trip. The falling trips of the fall bench come from a ramp
at 0.1 V/s.

Code search biased by the rising delay
--------------------------------------

The trim search ramped through the rising trips at 50 V/s, where the comparator's rising delay read
them up to 10 mV high at ss 0 C, and halving that rate moved them 7.5 mV. The code search now ramps at
10 V/s like the trip ramps.

Spurious edges in a discharged storage node
-------------------------------------------

The first wakeup figures counted v_ok and stop edges from numerical noise at 0 V, where v_ok and half of
vstore are both zero, and took the mean over those false regulation cycles (vstore 0.04 V). scripts/whole.py
now reads a vstore-domain output as low while vstore is below 0.6 V. The ring-period probe had the same
trap: its threshold followed the rising supply, so noise at 0 V counted as edges. It now uses half of
the settled input.

Divider units and model bins
----------------------------

The detector's first divider used wide fingers, and the trim steps came out at half their design value,
because the kit's model bins make the current per micrometre jump up to three times with width. Every
divider width is now built from W 2, L 1 units.

Stop comparator oscillated at its trip
--------------------------------------

The slow second stage of the stop comparator drove an inverter with no current limit, whose crowbar
current pulled vstore down through the source and back across the trip. The pull-up currents are capped,
and the hysteresis switches are driven from the second-stage nodes so that the trip regenerates.

v_ok leaked high at low supply
------------------------------

On the 10 ms ramp v_ok reached 0.106 V at vstore 0.13 V, because the LVT PMOS leak more than the NMOS
there. The logic moved to L 1 with long pull-ups, and an NMOS clamps v_ok low at low supply.

False v_ok on a fast supply step
--------------------------------

On a 1 us step of vstore the reference lagged the divider tap and the second stage started low, so v_ok
asserted. MIM capacitors couple vstore to the reference, the second-stage nodes and v_okb.

Detector too slow at the slow corner
------------------------------------

The first divider of diode-connected PMOS units carried 2 pA at ss 0 C, and 13 pA of bias charged about
0.5 pF of gates, so v_ok took more than 2 ms to rise after a step of vstore to 1.30 V. The divider units
became dynamic-threshold NMOS, whose current spreads ten times from tt to slow instead of a hundred, the
bias doubled, and a MIM on the PMOS bias line starts the mirrors at full current after a step.

Well junctions shifted the divider taps on a step
-------------------------------------------------

With every divider p-well junction returned to vstore, a 1.3 V step put the taps up to 0.6 V high and
set v_ok and stop. The lower units sit in deep n-wells of their own, tied to their p-wells, and small
MIM capacitors to the other rail land every tap on its share during a step.

Detector mismatch beyond the trim range
---------------------------------------

The untrimmed trip's sigma was 67 mV, so three sigma lay far outside the ±100 mV trim range. The
reference became two series by two parallel instances of each device (four mismatch draws), and the
divider units and comparator inputs grew. The sigma is now about 20 mV.

Dead-time reversion in the last stage
-------------------------------------

While both phases are low, both PMOS of a doubler see their top plates a full swing below the stage
output and conduct backwards. In stage 4 the blocker feeds this from vstore, about 700 nA for the dead
time, and vstore dips 70 mV each time at 25 kHz. It was about 21 of the 24 nW that the pump alone lost
beyond its ideal input at tt. The loss scales with the dead time's absolute length, so clkgen keeps the
dead time short, and pulse skipping confines it to the bursts.

Idle leakage of the latched chain at 70 C
-----------------------------------------

With the clock held by stop and the blocker on, vstore at 1.45 V leaks back through the latched doublers:
10 nA at ss 70 C through the forward-biased NMOS body junctions and 75 nA at ff 70 C through the off
current of the body-on-gate PMOS. Turning the blocker off while stop is high cuts it to 0.006 nA (ss 70 C)
and 0.23 nA (ff 70 C) in the pump bench. That fix adds a stop port to ccvd_pump and is not made in this
cut.

Vectors lost between analyses
-----------------------------

In ngspice a vector made with let after a tran belongs to that run's plot and is gone after the next
analysis. Values carried across runs are kept in set strings or in vectors made before the first
analysis.

First edge taken from a power-up
--------------------------------

At ff 70 C and 0.30 V the start bench gave 1.22 us, inside the 1 us input ramp, because ph1 followed
vck up and the script took the first crossing of 90% of the vin pin by either phase. The first real
toggle came at 2.75 us. scripts/whole.py now counts a phase only once it has been below 10% of the
settled vin (the mean of the vin pin over the last quarter of the run) after the pin first reached 90%
of that value, and takes its next rise through 90%. With that rule the first cut has no first edge at
ff 70 C and 0.30 V: the phases never fall below 12% of the settled vin (32 mV of 264 mV), because the
final driver PMOS leaks against the NMOS that pulls the phase low.

Settled figures taken without the load or before settling
---------------------------------------------------------

The settle and effic figures were taken whatever v_ok did, so a figure could come from the 1 nA load
alone, and the settling test compared the means of the last two windows of ten clock cycles. At ff 70 C
and 0.30 V those windows were 20 us long while vstore fell 59 mV/ms with v_ok low, and the test passed
with 1.04 V. Each settling window now spans at least ten clock cycles, or one whole regulation cycle
where the pump skips, and at least 200 us, five time constants of 20 pF on 2 MΩ. The store is settled
when the means of the last two windows differ by less than 2 mV and by less than 5 mV/ms. The script
prints vok_high = 0 and no settled figures unless v_ok is high over both windows, and it prints no
vout_v or efficiency unless the store is settled. The same run at ff 70 C now prints vok_high = 0 and
leaves vout_settled unmeasured (vstore settles at 1.02 V there), and effic at ss 0 C and 0.35 V no
longer prints the 25.7% that met its row, because vstore was still falling 14 mV/ms under the load. The
windows are set in time because the store's time constant and the regulation cycle do not scale with the
clock, so settle runs at least 60 clock periods and 3 ms, and effic at least 200 periods and 4 ms. At ss
0 C that is 4 ms of simulated time for each, against 20 and 25 ms before.

Control power measured at trim code 0
-------------------------------------

The ctrlpow bench tied its trim pins to vss (code 0) while its parameter said 4. Both benches/harness.sp
and benches/ctrlpow.sp now include benches/trim.sp, which holds the code and the straps. At code 4 the
typical figure is 7.11 nW, against 6.55 nW at code 0.

Trim straps lost their brackets
-------------------------------

benches/trim.sp strapped each trim pin through a behavioural source of the form
``v = {bit} * v(vstore)``. ngspice substitutes the braced expression as text into the source's
expression, without brackets, so code 4 put -0.3 V on trim1 and -0.6 V on trim0, and code 7, the
offleak bench's, gave 1.2, 0.6 and -0.2 V in place of 1.2 V on every pin. Every whole-circuit figure
before the fix was taken at an ill-defined trim code. Each bit is now bracketed before it is
multiplied.

Two make goals lost their input voltage
---------------------------------------

The Makefile looked the input voltage up by the whole of $(MAKECMDGOALS), which names no bench when two
are given, so ``make settle effic`` ran both without --at. The recipe now reads AT_$@ for each goal.

Ring-period probe shared by include
-----------------------------------

ngspice's ``source`` command reads a file as a new circuit: a file holding only a .control block
replaced the loaded circuit ("losing old state"), and a file of bare commands lost its first line as a
title. An ``.include`` inside the .control block is spliced in before the block is parsed and works,
and signoff inlines it like any other include. benches/period.sp is included that way by settle, effic,
wakeup, ctrlpow and the loss deck.

Switch direction from BSIM4 probes
----------------------------------

The first loss runs showed the pump's switches conducting forward and backwards in equal measure,
because BSIM4's id probe in ngspice is the magnitude of the channel current in the device's effective
orientation, positive whichever terminal is higher. The direction is now taken from the vds probe,
which ngspice signs by device type.
Clock path, second cut
----------------------

The entries below were met while the clock path was rebuilt on the boosted rail vb, with stop
headers and resistor-starved stages. That version was replaced by the one in the next section.

Resistor-starved inverters fell into the third harmonic
-------------------------------------------------------

A ring of inverters whose sources each went through their own res_xhigh_po (about 15 MΩ) compressed
the spread to about 4 between ss 0 C and ff 70 C, but at ff 70 C its nodes never settled within a
half period, swung only 0.17 to 0.72 V on a 0.76 V rail and ran in the third harmonic (three waves in
the ring). Adding a finishing pair to each stage left every node at 0.50 V, a stable metastable point.
Each starved stage is now followed by two plain inverters, so that every stage drives the next with a
sharp, full edge.

Shared degeneration latched with every node high
------------------------------------------------

With the nmos limiters on one shared resistor and a pmos current source in every stage, the ring stayed
at ff 70 C with every node between 0.57 and 0.76 V: the shared current was split seven ways while
each pmos source still gave its full current through partly open switches. The latch needs slow,
partial inputs, so the buffered stages above removed it. The pmos switches of the starved stages are
also L 1, because an L 0.35 switch with its gate at its source leaks 16.7 nA per square at ff 70 C,
more than a limited nmos pulls down.

Cross-coupled selector without gate drive in a cold start
---------------------------------------------------------

A plain cross-coupled pmos maximum selector between vck and s1 has both gates at the other input. In
a cold start s1 sits near vck, both devices see no gate drive, and vb is fed only by their off
current. The vck side is switched instead by a comparison of s1 (after its headers) with vck, whose
threshold is 0.21 V at ss 0 C, 0.15 V at tt and 0.07 V at ff 70 C (scratch dc sweep).

Phase swing lost across the headers and the driver
--------------------------------------------------

At ss 0 C and 0.30 V, with W 200 headers and a W 80 final pmos, the phases reached only 0.263 V while
the switches transferred charge, 37 mV under vin, and rose in about 5 us because vck sagged 30 mV on
every edge. The headers were widened to W 400. A decoupling capacitor on vck itself would be
recharged at every restart, which at the regulation rate of a 20 pF store costs more than the
delivered power, so the decoupling stays ahead of the stop header.

Final driver pmos leaks while vb is not boosted
-----------------------------------------------

The final pmos of each phase has its source on vck and its gate on vb. While vb is not above vck, its
gate sits at its source, and a W 200, L 0.35 device leaks about 14 uA at ff 70 C (16.7 nA per
square). In a start from a discharged store at ff 70 C the phases then swung only between 0.36 and
0.37 V. A W 40 final nmos, a vb fallback taken ahead of the stop header, and a vb doubler driven from
the ring (7.2 pF flying capacitors, plates driven from vb and then from vck) were tried: the doubler
with plates on vb returns to vb exactly the charge that its drivers take, and with plates on vck its
top plates were not recharged through W 40 switches gated by 0.35 V. The final pmos is now W 100 and
the nmos W 100, which gives full phases once vb is boosted. Not fixed for a start from a discharged
store.

The pump does not lift s1 with unboosted clocks
-----------------------------------------------

Started from 0 V at tt with the store held at 0 V for 150 us and then at 1.4 V (blocker open), the
cascade stayed near vin (s1 0.25 to 0.38 V, s4 0.47 V after 300 us). With vb at vck the bootstrap
kicks on the switch gates are about 0.25 V, the W 2 nmos switches then carry tens of nA against the
0.6 uA that a 50 pF flying capacitor needs, and s1 never passes the comparison that would boost vb.
The ring bench therefore starts from the preset cascade (stages at their share of 1.4 V). A start
from a discharged store needs a boost that does not come from s1, or pump switches that work with
vck-level kicks. Not fixed.

Stop header gate charge from vstore
-----------------------------------

The stop header's gate is charged to vstore at every stop. At W 400 it is 1.2 pF, 1.7 pC a regulation
cycle; at the 5 to 10 kHz regulation rate of a 20 pF store that is 8 to 17 nA from vstore. Not fixed;
the header width trades this against its drop.

Poly resistor without its temperature coefficient
-------------------------------------------------

res_xhigh_po's body is a behavioural resistor in ngspice, so its model's tc1 and tc2 are dropped, and
numparam knows neither temper nor temp in an instance expression ("Undefined parameter [temper]").
The limiter resistors scale their length by the kit's coefficients at the global parameter
xhigh_temp, which a deck sets with "alterparam xhigh_temp = $temp" followed by reset. A test deck gave
733 kΩ at 27 C and 659 kΩ at 70 C (ratio 0.899, against 0.899 from tc1 = -2.47e-3 and tc2 = 2.7e-6).
A deck that omits the two lines simulates the resistors at 27 C.

Dead time from one starved stage was uneven
-------------------------------------------

A single starved stage delaying c3 gave dead times of 2.2% and 13% of the half period at tt, because
one edge of the delayed tap passed a pmos-limited transition and the other an nmos-limited one. Two
stages in series, each at twice the ring's current, made the two dead times equal but 27.9% at ss
0 C. At four times the ring's current and with no added load they are 16.1 and 16.9% at ss 0 C,
9.2 and 9.7% at tt and 5.2 and 5.3% at ff 70 C (0.30 V): the delay stages are limited by their
resistors at ff and by their transistors at ss, so the share still moves with the corner.

Slow phase edges at ss 0 C
--------------------------

At ss 0 C and 0.30 V the phases rise in 3.5 us (18.8% of the half period) and vck sits 7 mV under vin,
because the W 400 headers and the W 100 final pmos carry the switches' transfer current at 0.29 V of
gate drive, with the decoupling ahead of the stop header. The late, slow edges also push ph1's
fully-high point past the start of k1. Wider headers cost stop-gate charge from vstore, and a wider
final pmos leaks more while vb is not boosted (see above). Not fixed.

Boost lost at ss 0 C and 0.35 V
-------------------------------

Started from the preset cascade (s1 at 0.56 V) at ss 0 C and 0.35 V, s1 was 0.21 V above vck, at the
boost comparison's threshold there, and vb stayed at vck (0.346 V). With unboosted clocks the pump
did not hold s1, and the ring ran at 8.2 kHz with overlapping phases. The comparison needs a lower
threshold at ss, or vb a source that does not depend on s1. Not fixed.

Clock path, cold and warm rings
-------------------------------

The entries below were met while the clock path was rebuilt a second time: a cold ring on vck for a
start from a discharged store, a current-starved warm ring on vb, and the window logic, pre-drivers
and boosted clocks on vb. The figures come from scratch copies of the settle deck (benches/harness.sp
and benches/preset.sp, 2 ms, plain ngspice at the named corner and 0.30 V), which are not kept.

Capacitive level shifter undone by its restore device
-----------------------------------------------------

With the ring and the window logic on vck and a capacitive level shifter into vb, the shifter's pmos
gate was kicked through 32 fF while a W 0.42, L 0.5 restore pmos held it at vb. The window gates'
edges took about 40 us at tt, the restore undid the kick as it came, and the phases never followed
the ring. A restore at L 4 worked while vb equalled the ring's rail, but with the ring on a limited
rail 0.3 V under vb the restore (then at 0.65 V of gate drive) won again. The ring and the logic now
share vb, and no level shifter is left.

Resistor-limited ring rail collapsed at ff 70 C
-----------------------------------------------

A ring supplied from vb through a res_xhigh_po limiter gave 24 kHz at ss 0 C and 207 kHz at ff 70 C
(0.38 V), a spread of 8.7 against 65 for a plain ring on vck. At ff 70 C its rail fell to 0.17 V,
where the off current of its pmos exceeded the nmos's on current and the ring stopped. The warm ring
is current-starved instead: every stage keeps the full rail and its pmos are long.

Plain ring too fast for the driver chain at 0.3 V
-------------------------------------------------

In a cold start vb is vck, where an nmos at L 0.5 carries 0.30 nA per um at ss 0 C and a pmos at
L 0.35 carries 15 nA, so the chain's falling edges set its delay (about 40 us at ss 0 C). A plain
ring at 145 kHz at tt gave windows shorter than the chain, and the phases stayed at one level. The
cold ring's stages are now nmos-limited too (W 0.42, L 1, with 18 fF on every node), so that its half
period follows the chain over the corners (30 kHz at tt, 2.5 kHz at ss 0 C), and the chain is
nmos-heavy and tapers by about four.

The cold-start fallback shorted s1 to vck
-----------------------------------------

With vb's fallback switch from vck and its switch from s1 both on in a cold start, s1 was held at vck
and the first stage could not double. The s1 switch is now gated by cold, the fallback by warm. A
cross-coupled maximum selector in its place left vb at 0.03 V at ss 0 C, because neither device has
gate drive while s1 is near vck.

A plain doubler for vb was too weak at 0.3 V
--------------------------------------------

A separate cross-coupled doubler on the phases (two 10.8 pF flying capacitors, W 4 switches) was to
give vb its own supply. With 0.3 V of gate drive its nmos carried a few nA, and its output rose only
to 0.37 V at tt in 5 ms. At ss 0 C it would need W 600 switches, whose pmos leak back at ff 70 C. It
was removed.

Warm ring biased from the detector
----------------------------------

The warm ring's starving devices mirrored the detector's bias line. At tt the store settled at 1.30
to 1.33 V, but at ss 0 C the line sat at 0.19 V (picoamperes) and the ring stopped, and at ff 70 C the
stage pmos leaked as much as the starved current and the ring stopped with vb falling. The reference
is now vb less one gate voltage across a 37 MΩ res_xhigh_po, a quarter of it in every stage.

vb from the second stage
------------------------

vb taken from s2 gave boosted clocks of 0.53 to 0.74 V at ss 0 C, but loaded s2, left s1 without a
reservoir (s1 then swung from 0.04 to 0.77 V at tt), and lowered the store to 1.12 V at tt and 1.11 V
at ff 70 C. vb comes from s1 again, with a 10.8 pF reservoir on s1.

Final nmos gates on vck
-----------------------

The final nmos gates carry 2.2 pF at W 240, the largest load on vb. Driven on vck instead, the nmos
could not sink the transfer charge at 0.3 V of gate drive and the store fell from 1.27 to 1.15 V at
tt. They stay on vb.

Boosted clocks too low at ss 0 C
--------------------------------

At ss 0 C and 0.30 V, s1 (and so vb) settles at 0.40 to 0.45 V. The boosted clocks then lift the nmos
switches' gates by about 0.38 V, where an nmos at L 0.5 carries about 5 nA per um, and the W 2
switches move a small share of the charge that the load needs. The warm ring slows to 8 to 14 kHz on
the low vb, the store falls from 1.15 V to about 0.7 V in 2 ms, and v_ok (still enabled by the first
cut's detector) keeps the 25 nA load on. Three attempts are recorded above (vb from s1 with W 170 and
W 20 drivers, vb from s2, vb from s1 with a reservoir and W 240 and W 40 drivers). Not fixed: the
pump's switches need a boosted clock near 0.6 V at ss 0 C, which no node of this cascade gives under
the clock path's own load.

Loss and control-power benches
------------------------------

The entries below were met while the loss and control-power benches were moved to the cold and warm
rings.

Benches on the first cut's ports
--------------------------------

benches/loss_blocks.sp and benches/ctrlpow.sp still placed ring7, clkgen and ccvd_pump with the first
cut's ports, so neither deck ran once the clock path gained the boost input, vb, vlog, the boosted
clocks and the taps n0, n1, n2 and n6. Both now include benches/clock_meters.sp, which places ring7 and
clkgen as in the top cell with an ammeter on each supply branch.

Control-power run sized for the first cut's ring
------------------------------------------------

The ctrlpow deck ran 2500 ring periods, a few milliseconds with the first cut's ring. With the warm
ring's 34.7 us period at tt that is 87 ms of simulated time, and the run was stopped unfinished after
20 minutes. It now runs at least 100 periods and 3 ms, which covers two regulation cycles at tt.

Regulation cycles taken from a hovering stop
--------------------------------------------

whole.py took a regulation cycle between two crossings of stop through half of vstore. In the ctrlpow
run at tt, stop hovered near half of vstore and crossed it many times, and the figure (62.9 nW) came
from a 12.5 us stretch between two such crossings. A cycle now runs from one rise of stop past 80% of
vstore to the next, with a fall below 20% between them.

Control power lost to the stop buffer at tt
-------------------------------------------

``signoff sim signoff/cspump.toml ctrlpow --corner tt --at vdd=0.35`` gave 43.8 nW against a limit of
30 nW. When vstore passed 1.51 V with no load, the detector's stop rose only to 0.40 to 0.50 V and stayed
there. ring7's stop buffer, an inverter on vstore, then drew 100 to 250 nA from vstore (peaks of
0.88 uA), and vstore fell to 0.69 V in 500 us. stop then went fully high at a 0.7 V store and held the
clock for 165 us, and the cycle repeated every 1.73 ms. Over one cycle ring7 takes 32.6 nW from
vstore, 32.2 nW of it while stop lies between 20% and 80% of vstore. Not fixed: the cells were not changed. The stop output must
reach a full level, or the stop buffer must tolerate a mid-level input, before the row can be judged.

Clock path on the ring bench
----------------------------

The entries below come from the ring bench (benches/ring.sp) on the second cut of the clock path,
with the pump from its extracted layout, run at every corner with the rows' own inputs.

Stage presets lost in the operating point
-----------------------------------------

With the stages preset by .ic, the operating point failed (gmin and source stepping) and the
transient fallback started s1 at -0.28 V at ff 70 C and 0.38 V. warm was high with the store at 1.4
V, so vb was taken from s1, and the warm ring never started: s1 and vb stayed between 0.03 and 0.10 V
for 300 us, ph1 rested at vck. The bench now starts with uic and presets vb, its switch nodes and the
boost reservoir with s1. The same state can be reached by the circuit itself (see below).

A low first stage under a full store locks the clock
----------------------------------------------------

In ring7, warm depends only on vstore against s1, so with the store at 1.4 V and s1 near 0 V vb is
taken from s1, the cold ring is cut, and nothing lifts s1 above what its precharge diode gives
(0.05 V at ff 70 C and 0.38 V input). The clock then never starts. The ring bench avoids the state by
its preset. Not fixed: ring7 needs a path that runs the cold ring, or keeps vb on vck, while s1 is
below vck.

Uneven dead time from the warm ring's edges
-------------------------------------------

The clock generator makes each dead time from one ring stage, 14.3% of the half period if the stages
are equal. The warm ring's rising stage delay is about 2.3 times its falling one (3.6 and 1.6 us at tt,
0.35 V), so the dead time after ph1 falls is about two stages and the one after ph2 falls is well
under one. The least and greatest dead times were 9.4 and 24.4% at tt, 14.8 and 23.1% at ss 0 C and
0.30 V, and 0.05 and 33.8% at ff 70 C and 0.38 V. Over ten mismatch samples at tt the greatest
ran from 17.3 to 31.6%. Not fixed: the starved pmos and nmos currents of
the warm ring must match over the corners, or the windows must be taken from like edges of the taps.

Phases sag while the switches conduct
-------------------------------------

When k1 or k2 opens the switches, the transfer current pulls the phase from vck down to 72 to 88% of
it for about 2 us (84% at tt), so the phase's first fall through 90% comes well before its boosted
clock ends. The k nesting margin over the longest edge was -21 at tt, -0.93 at ss 0 C and 0.30 V, and
-57 at ff 70 C and 0.38 V. Not fixed: the W 20 final pmos and the vck decoupling do not hold the
phase against the transfer current.

Slow rising phase edges and a slow ring at ss 0 C
-------------------------------------------------

At ss 0 C and 0.30 V the ring ran at 10.2 kHz (25 kHz needed), and ph2 rose from 10 to 90% in
19.9 us, 41% of the half period. The final pmos has only vck (0.30 V) of gate drive, because the
boost lifts the off gate only. The chain delay to the phase's half level was 14.4%. Not fixed.

Ring and logic power at typical
-------------------------------

ring7's net power and the logic's share of vb came to 13.5 nW at tt and 0.35 V (8.6 and 5.0 nW),
against 8 nW, with the ring at 31.4 kHz. At ff 70 C and 0.38 V they were 43.7 nW. Not fixed.

Stopped input current still falling at 27 C
-------------------------------------------

When stop cuts vb, vb decays through leakage alone, slowly at 27 C (0.15 V after 1 ms at tt), and
the final drivers' gates sit at a fraction of it, so the input current was still falling at the
end of the stop (57 nA after 0.2 ms, 4.1 nA after 0.96 ms at tt, 0.35 V). At 70 C vb fell to a few
millivolts and the current settled near 1.8 nA at tt.

ph1 short of its swing at ss 0 C and 0.35 V
-------------------------------------------

At ss 0 C and 0.35 V, ph1 rose to only 0.19 V (54% of vck) while ph2 swung fully, the ring ran at
17.0 kHz, and the greatest dead time read 84%. At 0.30 and 0.38 V both phases swung fully. A scratch
copy of the deck that saved clkgen's nodes showed gate1 low for the whole window (about 29 us) and ph1
crossing half of vck only near its end, while the same driver lifted ph2 fully, so the load on ph1's
plates differs from ph2's at this corner. Not traced further.

Phase sag read as a slow edge
-----------------------------

The first version of scripts/ring.py took a rising edge from each 90% crossing back to the last 10%
crossing, so a phase that sagged below 90% and recovered gave a 6.4 us "edge" (42% at tt, 0.38 V). A
rising edge now ends at the first 90% crossing after its 10% crossing and a falling edge starts at the
last 90% crossing before it, and the sag is printed apart (phase_sag_pct). The chain delay likewise
paired each tap edge with the next phase edge and failed where the chain was faster than the wave's
time step; it now takes the nearest one.

Integration of the second cut
-----------------------------

The entries below were met while the blocks of the second cut were brought together and the whole
sign-off run was set up.

Wakeup past the bench's time-out
--------------------------------

The wakeup bench ran 800 periods of the ring as it measures it at the start, which is the cold ring's
34.5 us at tt and 0.30 V, so 27.6 ms of simulated time. signoff stopped it after 30 minutes with no
figure. A scratch run of the same deck to 6 ms (vstore 1.02 V at 5.75 ms, the warm ring taking over at
2.75 ms and vstore 0.53 V) showed the store in regulation well before 12 ms, so the bench now runs 350
periods. effic likewise runs 120 periods and at least 3 ms, in place of 200 periods and 4 ms, which
still leaves several whole regulation cycles at every corner.

Ring bench too long for mismatch samples
----------------------------------------

The ring bench settles, runs, holds the ring, stops for at least 300 us and restarts, about five
minutes of CPU a run. Ten mismatch samples of the dead time would have cost fifty. The running part
is now benches/ring_circuit.sp and benches/ring_start.sp, shared by benches/ring.sp and
benches/ringrun.sp, which stops after the settling run, and scripts/ring.py takes the running
figures alone from the latter (ring.py running).

Rising and falling warm-ring stages unequal
-------------------------------------------

The warm ring's rising stage delay was about 2.3 times its falling one at tt (3.6 against 1.6 us), so
one dead time was about two stages and the other less than one: 9.4 and 24.4% of the half period at
tt, 0.05 and 33.8% at ff 70 C. The starving devices are L 6, and their mirrors' diodes were L 1, so
the threshold's dependence on length set each mirror's ratio, differently for the NMOS and the PMOS.
The diodes are now six parallel units of the starving devices' own size. At tt the dead times became
16.3 and 18.5% (ring bench, tt, 0.35 V), against 5 to 15%. The rest is the driver chain's rising
delay against its falling one, and one ring stage is 14.3% of the half period, so the window leaves
no margin for it. This is the third recorded attempt on the dead-time maximum, after the two starved
dead-time stages of the first second-cut version (16.9% at slow) and the matched NOR windows (33.8%
at fast).

Store loss into ring7 while stopped
-----------------------------------

At ff 70 C and 0.35 V, with the store held at 1.45 V and stop high, the store lost 6.85 nA into the
pump and the clock path, 4.27 nA of it into ring7, against 2 nA. Three changes were tried on the
ring bench, each at that condition. Six L 20 devices in place of three in the chain that holds
stop_gate low from vin, against which the stop buffer holds stop_gate up while stopped, gave 6.43 nA.
Six in place of two in the pull-down of the warm comparator, whose PMOS is fully on while vstore is
well above the first stage, gave 5.59 nA. The stop buffer at L 2 and the warm comparator's inverters
at L 4, for their off current, gave 3.85 nA, of which ring7 takes 1.27 nA and the pump's blocker
control and catch-up comparator 2.58 nA. The pump's share alone exceeds the budget, and the pump is
drawn, so the row stays open at 3.85 nA. A fourth change, ring7's stop buffer on plain-vt devices for
stop's edges (below), gave 3.54 nA in the sign-off run of e2bee77.

Loss script refused multiplied devices
--------------------------------------

scripts/loss.py refused any MOS with m other than 1, and ring7's bias diodes became m=6 after the loss
tables were made, so ``make loss`` stopped before its first run. A deck with an m=1 and an m=6 device
at the same bias showed that ngspice's device probes already carry the multiplier (six times the ibs
and id), so the script now takes any whole m as one probe and refuses a garbled one.

Stale cells in the layout folder
--------------------------------

A second ``make layout`` in a folder that still held the first run's cells let Magic load the old
generated device cells in place of the new ones ("writing out-of-date timestamp"), and the GDS it
wrote failed DRC in 106 rules and shorted vin to the substrate, so nothing could be extracted. The
target now empties build/layout before it draws.

Detector crowbar on the pump's ripple
-------------------------------------

The second cut of the detector met every detector row on its own benches, which drive vstore from
an ideal source. In the whole circuit at tt the store went up and down by 170 mV around v_ok's trip
and then around stop's, v_ok fell 60 times in the effic run, stop never rose, and the control-power
bench put 96 nW on the detector. Driving the detector alone with a 150 nA source into 20 pF, and then
with the store's own waveform from the control-power run, showed two causes. okg rises slowly through
its bias-limited load and drove v_ok's output gate without a limiter, which drew about 0.5 uA from
the store on a fast ramp. In regulation the store sits at stop's trip, so stb rests between the rails
and the output inverter's pull-up drew about 100 nA (122 nA on the store's waveform). v_ok's pull-down
now passes a limiter of eight bias units, as stop's always did, with its pull-ups at L 2 so that
their off current loses to it at ff 70 C, and stop's pull-up draws from a limiter of 32 units with a
small output NMOS for the same reason. On the store's waveform the detector then draws 4.9 nA.
Larger limiters on bn (32 and 128 units) loaded the bias line so much that v_ok rose 1.36 ms after
a supply step at ss 0 C, or not at all, and a limiter on v_ok's pull-up left v_ok low at ff 70 C;
both were taken out. The start-up delay at ss 0 C is now 802 us, against 599 us before the limiters
(detstep, limit 1000 us).

Detector bench ripple from the first cut's ring
-----------------------------------------------

The detector bench took its trips on a sawtooth at the first cut's clock, 40 kHz at 0.30 V and
400 kHz at 0.38 V. The second cut's warm ring runs at about 10 kHz at ss 0 C and 0.30 V and 33 kHz at
ff 70 C and 0.38 V (ring bench), and the bench now uses 10 and 35 kHz.

Falling trips at 0.1 V/s
------------------------

The fall bench took its falling trips from a third ramp at 0.1 V/s, six seconds of simulated time,
which made it one of the three longest benches of the sign-off run (33 runs). The detector bench
shows that halving 10 V/s moves no trip by more than 1.5 mV, so the trips now come from the 1 V/s
ramp that the bench runs anyway, and the third ramp is gone.

stop too slow behind its limiter
--------------------------------

With stop's pull-up drawing from 32 bias units, stop rose too slowly for the regulation loop: in the
effic run at tt and 0.35 V, v_ok rose and held, but vstore reached 1.51 V and was still rising
40 mV/ms at the end of 3 ms, so the pump never skipped and no efficiency figure was taken. The second
stage's output had to climb nearly to vstore through a load of four bias units before the limited
inverter after it switched, and each stage after it slewed at its limiter's current. In the detector
step bench (vstore from 1.38 to 1.52 V) stop rose 162 us after the step at tt (detstep at tt on the
cells of 9e6b4a7).

Fix: the second stage (now eight units) drives a small nmos that pulls the next node down once it
passes that nmos's threshold, and stop's final pmos pulls up at once; the slow edges, the pull-up of
the inner node and stop's pull-down, draw from limiters. v_ok's output stage is built the same way.
The same step now lifts stop after 12.7 us at tt (detstep at tt on 7c09d57), and the effic run at tt, 0.35 V regulates: vstore
settles at 1.416 V with v_ok high (``signoff sim signoff/cspump.toml effic
--corner tt`` on commit 7c09d57).

The first limiters of this fix, in a version that was not committed, were 32 and 64 unit devices, 128 and 256 um² of gate on the bias lines,
and v_ok rose 796 us after a step to 1.30 V at tt against 498 us before; as short devices of the same
W/L they load the bias lines about twenty times less, and v_ok rises after 280 us. A limiter in v_ok's
inner pull-up also left that node at 40% of vstore below about 0.2 V, where the bias has gone, and in
one mismatch sample of the fall bench v_ok rose to 0.35 V at 1 V/s while hold switched; the pull-up
on hold now bypasses the limiter, and that sample reads 0.01 V.

Detector start-up drew a microampere
------------------------------------

hold falls slowly through its bias-limited pull-down, by design, and drove the plain inverter that
makes holdb. On a step of vstore to 1.30 V at tt that inverter passed up to 0.87 uA for about 60 us,
some 25 pC, which would take more than a volt from a 20 pF store each time the detector comes up.
v_ok's final inverter did the same on every fall of v_ok, because its inner node now rises behind a
limiter. Both found with a scratch deck that holds vstore with a source and reads each device's id.
Fix: holdb's pull-up draws from a limiter of eight units' W/L, and v_ok's final inverter is built as
stop's, with its pull-down behind a limiter and an nmos on hold. The detector's start-up delay in the
detstep bench at tt moved from 280 to 329 us.

stop's slow fall crowbarred its loads
-------------------------------------

With stop's pull-down behind a limiter of 64 units (about 5 nA at tt), stop took about 13 us to fall,
and the stop inverters of ring7 and of the pump, lvt devices at L 2 and L 1, conducted up to 2.6 uA
while it passed their thresholds. In the effic run at tt and 0.35 V vstore dropped by up to 140 mV
at each fall of stop, about 3 pC a regulation cycle, besides 47 mV at each rise (the charge of ring7's
stop_gate). A scratch deck that drives the detector's store with a current gated by stop, with both
inverters as loads, read 18 nA into the loads on average. A limiter five times larger cut that to
6.5 nA but loaded the bias and slowed v_ok's start-up to 443 us.

Fix: stb carries no capacitor and stop's final nmos is unlimited, so stb crosses that inverter's
overlap, a plain pmos against an lvt nmos, in well under a microsecond; hold keeps stop low on a
supply step, which was the capacitor's task. ring7's stop buffer takes stop on plain-vt devices, whose
thresholds add up to more than vstore. An lvt inverter at L 1 and 1.45 V passes 1.6 uA at its
threshold at tt and a plain-vt one 50 nA (DC sweep). The loads' mean current in the scratch deck
fell to 0.3 nA at tt. v_ok's final nmos lost its limiter the same way.

Hand-back never happened
------------------------

The hand-back bench set handback_s before it included benches/harness.sp, whose own default (1 s)
came later and won, because ngspice keeps the last definition of a parameter. pwr_off therefore never
fell, and the bench's script stopped with "pwr_off never falls". The bench now sets handback_s after
the harness, as benches/effload.sp does for the load.

Bursts spent on the stop edges
------------------------------

After the stop path was rebuilt, the effic run at tt and 0.35 V gave 19.8% (sign-off run of e2bee77)
and the same bench at 50 nA 41.1%, so most of the input was spent per unit time. In that run stop was
high for 3.7% of the time: with stop's trip at 1.45 V the pump ran within a few tens of millivolts of
its no-load output, and it took about 100 us of pumping to lift the store back to the trip. A scratch
copy of the effic deck with ammeters on the vstore pin of each block and on ring7's boost input
(0.8 ms at tt, 0.35 V, on the extracted core) showed three costs on each regulation cycle.

- After stop rose, the warm ring ran on for 30 to 40 us in the charge left on vb, with the blocker
  open, and vin drew about 200 nA on average while stop was high.
- After stop fell, the catch-up comparator's output rose slowly through the middle, and the plain
  lvt inverter that reads it passed up to 0.7 uA from vstore for 5 to 7 us, about 2.3 pC a cycle.
- Each rise of stop took about 0.9 pC from vstore, 0.5 pC of it for ring7's stop_gate and its
  0.29 pF holding capacitor.

The fixes were tried one at a time in the scratch deck, with the mean input current over the last
0.5 ms: stop's trip lowered to 1.34 V (two reference devices against one input device), 560 nA; the
inverter after the catch-up comparator given a plain-vt L 4 pull-up, 545 nA; six hysteresis units
on the stop comparator instead of two, 481 nA; the warm ring frozen on stop, 384 nA. A final phase
PMOS of W 60 instead of 20 cut the input by a further 7%, but at ff 70 C it outleaked the final NMOS
in a cold start, the phases stayed above 63% of vin and the start bench saw no edge, so it was
dropped at once.

The settling test took two windows of at least 200 us of whole regulation cycles. With packets of
about 60 mV an edge against 60 mV of hysteresis, successive cycles lasted 50 to 150 us and the mean
over one cycle wandered by 15 mV, so two or three cycles a window disagreed by 19 mV. With windows of
a millisecond of regulation cycles the effic run at tt settled.

Three versions were built and measured, and none is in the cells, because each failed rows that
the cells of a6faa23 meet.

- Commit 2c4b5c7: the trip and hysteresis above, the weak pull-up, the ring frozen by gating its
  first stage from ring7's stop_n, clkgen's phase drivers fed through a NOR with stop so that both
  phases rise to vck on stop, and stop_gate's capacitor cut to 72 fF. effic at tt gave 32.2%,
  settled at 1.347 V, and 28.4% at ss 70 C (CI run of ce88629, which carries these cells). In the
  same run the cold start from 0 V stalled with vstore at 0.28 V and v_ok never rose (wakeup), and
  the middle of the NOR's series pair floated to -1.2 V while stopped, 2.58 V below stop on the pmos
  above it (stress at ff 70 C, 0.38 V, against 1.95 V). The ring bench at ss 0 C, 0.30 V gave 4.7 kHz
  and 84% dead time, against 10.2 kHz on e2bee77.
- The ring held low from stop itself and an nmos on stop holding the NOR's middle at vss (not
  committed): stress 1.86 V at tt, 0.38 V (met), hand-back drop 87.3 mV, effic at tt 30.7% over the
  last 2 ms, but the millisecond windows disagreed by 2.16 mV, so the bench gave no figure, and the
  cold start still stalled at 0.28 V.
- The same with the NOR's stop device at W 8 (not committed): the ring bench at ss 0 C still ran at
  4.7 kHz, so the slow corner's loss is not the NOR's; the cause was not found.

The cold start stalled in both later versions, which share only the 72 fF capacitor and the
ring's freeze with the first, so the smaller capacitor is the likely cause: while vstore passes
0.25 to 0.5 V the stop buffer is barely powered, stop_n is set by leakage, and the capacitor is all
that slows stop_gate's rise from vstore, which cuts vb. That was not rerun with 0.29 pF. The cells
are back at those of a6faa23. The next cut keeps the lower trip, the wider hysteresis, the weak
pull-up and the frozen ring, keeps the 0.29 pF capacitor, needs a phase lift without a floating
stack, and must find the slow corner's loss before it lands.

Hand-back drop
--------------

The hand-back bench at ff 70 C and 0.30 V drops vstore by 151.5 mV when pwr_off falls after 2 ms of
hand-over (CI run of d96103c), against the project's own limit of 50 mV on 20 pF. A scratch copy of
the bench with an ammeter on the pump's vstore pin showed where the charge goes. For about 6 us
after pwr_off falls, the catch-up comparator is unbiased (vb and nbias come back from zero) and its
output rises slowly through the middle, and the lvt inverter that reads it passes up to 0.8 uA from
the store, about 2.3 pC, 115 mV of the drop. The blocker then closes with the fourth stage level
with the store, and the rest is the 25 nA load while the relaxed cascade catches up.

Three attempts: the catch-up comparator that holds the blocker open until the fourth stage is back
at vstore (151.5 mV); the regulation rebuild above, which carries the same weak pull-up, 89.5 mV
(CI run of ce88629) and 87.3 mV in its second version; and the weak pull-up alone, a plain-vt L 4
pmos in that inverter on the cells of 0e3e375 (not committed, ``signoff sim signoff/cspump.toml
handback --corner fast``), 87.5 mV with v_ok falling once. The weak pull-up takes the crowbar away;
what is left is about 70 us of load before the blocker closes, 1.25 mV/us on 20 pF. Holding 50 mV
needs the blocker closed within 40 us of pwr_off falling, and at ff 70 C the cascade has relaxed to
0.46 V at stage 2 by then, so it needs a cascade kept charged through the hand-over, not a faster
comparator. The weak pull-up is in the cells since 8decbe6, for the control power (see 'Control power
from one regulation cycle'), and the CI run of 4c2a420 gives 87.2 mV with v_ok held.

pwr_off lifted by the input step while the 1.2 V domain is off
---------------------------------------------------------------

During a cold start the 1.2 V domain is unpowered, because the boost converter that supplies it waits
for v_ok, so nothing drives pwr_off. Every whole-circuit bench drove pwr_off from 0 V through 10 kΩ,
and the start bench therefore never ran that case. With pwr_off left to the unpowered domain's driver
(sky130_fd_sc_hd__inv_1 with its rail and input at 0 V) and 20 fF of route, the input step coupled
pwr_off up through the power-off header's gate to 249 mV at ss 0 C and 0.30 V. ring7's pull-down, six
nfet_01v8_lvt of L 20 in series with their gates on vin, sinks almost nothing there, so the header had
about 60 mV of gate drive and the start bench saw no phase edge within 250 us. tt gave 70.9 us and ff
70 C 10.7 us, against 25.0 and 6.64 us with pwr_off driven (``signoff sim signoff/cspump.toml start
--corner C --at vdd=0.30 --at domain_on=0,1`` on commit 5a1733c).

Fix: a 3.6 pF MIM capacitor from pwr_off to vss in ring7 takes the coupling by capacitive division.
Scratch copies of the start deck at slow with a capacitor added at the top gave 53.6, 39.7, 36.6,
35.4, 34.7 and 33.4 us for 1, 2, 3, 4, 5 and 10 pF. On commit c3c64ea the same runs gave 35.3 us
at slow, 25.1 us at tt and 6.65 us at fast with the domain unpowered, and pwr_off peaked at 22.6,
27.3 and 38.4 mV.

Control power from one regulation cycle
---------------------------------------

The ctrlpow bench averaged over the last single regulation cycle of a run of about 2 ms, and its
27.1 nW (sign-off run of e2bee77) was one of the low cycles: at tt and 0.35 V single cycles range from
about 18 to 48 nW. Over the last 40 whole cycles of a longer run the same cells gave 33.4 nW against
30 nW (``signoff sim signoff/cspump.toml ctrlpow --corner tt --at vdd=0.35`` on the cells of
9832a8b). The clock ran for 88% of the time, because stop's trip sits within tens of millivolts of
the pump's no-load output at tt, and two costs came back on every cycle: ring7 took about 0.5 pC
from vstore on each rise of stop, and on each restart the inverter that reads the catch-up
comparator crowbarred the store while the comparator's output slewed through the middle ('Bursts
spent on the stop edges'), so vstore dipped by up to 200 mV and the pump had to run longer.

The attempts, each measured by the ctrlpow deck over 40 cycles (scratch copies of the bench with the
cells edited, unless a commit is named):

- behind's pull-up a plain-vt pmos of L 4 in place of the lvt L 1: 43.5 nW. The store no longer dipped
  on a restart, so it reached stop's trip sooner, and stop rose every 42 us instead of every 70 us.
- stop's trip lowered by a wider reference device in the stop comparator, with that pull-up: 14.2 nW
  for twice the width and 22.5 nW for 1.5 times (signoff sim on the working cells), 29.0 and 29.2 nW
  for 1.2 and 1.3 times. The ratio of 1.5 moved the lowest stop trip over ten samples a corner from
  1.303 to 1.242 V (detector bench, slow sample 8), about 40 mV above the 1.20 V that v_ok is trimmed
  to, stop's falling delay at tt rose to 42.7 us (49.0 us for twice the width, 36.8 us in the CI run
  of d96103c), and at ff 70 C stop
  rose to 1.0 V for some microseconds after a step of vstore to 1.0 V (detstep). Not taken.
- four and six hysteresis units on the stop comparator instead of two, with the pull-up: 23.0 and
  13.9 nW. The units hang from the bias resistor that v_ok's comparator shares, and they lift stop's
  rising trip towards the pump's no-load output. Not taken.
- stop_gate's holding capacitor moved from vss to stop, without the pull-up: 22.1 nW, but the cold
  start from 0 V reached only 1.22 V in 11 ms and v_ok did not rise within the wakeup bench's
  350 periods.

Fix: the capacitor on stop and the pull-up together. On every stop edge stop now moves stop_gate at
once, so the capacitor's voltage hardly changes over a cycle and vb is cut without waiting for the
buffer, and the store no longer dips on a restart. ctrlpow, then at a 0.1 us step, gave 22.9 nW
over 40 cycles, with the clock running 45% of the time and cycles of 95 us on average (cells of
8decbe6).

The effic bench's settling test at tt is sensitive to small changes of the circuit. It gave a
change of 0.13 mV between its last two windows on e872f65 (settled, as on d96103c), 12.1 mV on
c3c64ea, whose only change is the capacitor on pwr_off that the bench holds at 0 V through 10 kΩ,
and -0.76 mV on 8decbe6. The e872f65 run moved by 6.7 and 7.8 mV between windows of 0.5 and 1 ms,
so a pass over two windows of about 200 us is one sample of a mean that wanders by several
millivolts from one millisecond to the next.

Control power at a coarse time step
-----------------------------------

The ctrlpow bench ran its transient at a maximum step of 0.1 us, and the 22.9 nW of the entry above
had not converged: at that step the simulator passes over part of the charge that the stop edges take
from the store, so the pump seemed to refill it in less running time. On the cells of 8decbe6, scratch
copies of the deck with only the step changed (``signoff sim signoff/cspump.toml ctrlpow --corner tt
--at vdd=0.35``) gave 30.68 nW at 20 ns, 31.77 nW at 10 ns and 32.19 nW at 5 ns over the last 40
regulation cycles: halving the step from 10 to 5 ns moved the figure by 1.3%, from 20 to 10 ns by
3.5%. The bench now runs at 10 ns, where the row missed its 30 nW.

Scratch copies of the cells with an ammeter on each branch from vstore (10 ns, tt, 0.35 V, 12 cycles
after 0.55 ms) showed each rise of stop taking 0.70 pC from the store: 0.28 pC into ring7's stop
buffer, 0.08 pC into the detector and 0.38 pC into the pump's blocker control. Each fall took 0.49 pC:
0.33 pC into the stop buffer and 0.17 pC into the blocker control. On a fall the detector pulls stop
down and the 0.29 pF capacitor drags stop_gate with it, but the buffer's second stage (lvt, w 0.84,
L 2), still driven by the old stop_n through the first stage's delay, held stop_gate up, so charge ran
from vstore through that stage and the capacitor into stop's pull-down. On a rise the same stage held
stop_gate low against the coupling. The capacitor's voltage did change on every edge, against what
the entry above expected.

Fix: the second stage is weak, w 0.42 and L 8 for both devices, so the capacitor moves stop_gate with
stop and the stage only completes the swing. In the same scratch copies the stop buffer then took
0.37 pC a cycle instead of 0.55 pC. ctrlpow at 10 ns gave 23.24 nW with cycles of 86 us on the working
cells, against 71 us before. L 16 gave 22.25 nW, which the spread of the mean (a standard error of
1.5 nW) cannot tell apart from L 8, and was not taken because it completes the swing more slowly at
ss 0 C. The blocker control's share of each edge is unchanged. On commit 32a411d ctrlpow gave
23.24 nW with a standard error of 1.46 nW, and a scratch copy of the deck at 5 ns gave 21.92 nW on
the same cells, 5.7% lower. That change, like the 1.3% on 8decbe6, lies within the standard error of
either mean: single cycles range from 13 to 39 nW and last 86 us with a deviation of 52 us, so 40
cycles cannot show whether halving the step moves the figure by less than 2%. The energy of a cycle
moved by 1.9% (2.00 to 2.03 pJ).

Single benches on the working cells (``signoff sim``, one corner each) against the CI run of 4c2a420:
first_edge 34.99 us at slow (unchanged), device_stress 1.914 V at fast (1.939 V), wakeup's v_ok rose
at 8.64 ms (11.90 ms), eff_typ 21.7% (21.0%), vstore_loss_stopped 3.54 nA (unchanged).
