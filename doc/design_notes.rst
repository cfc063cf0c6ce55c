Design notes
============

Each note records a failure met while the circuit was brought up, first at the
typical corner and then at the five corners and the crossings, its cause and
the fix that the design now carries. Figures are
from ngspice on the schematic. Where a note names a bench, the figure comes from
``signoff sim signoff/impergap.toml BENCH --corner tt`` unless it says otherwise;
the earlier notes come from a flat prototype deck of the same circuit that was
run by hand and is not kept.

Start-up held by the second stage
---------------------------------

With the second stage widened for zero systematic offset, the reference stayed
at a core node voltage of 0.12 V with the injector fully on. The injector pulled
pg_amp down, the Miller capacitor pulled x down with it, and the second stage
turned on and held pg up against the injector. A clamp that held x at VDD while
kicking mended it, and the start-up that replaced the pg injector (below) needs
no clamp.

Loop margin of the first cut
----------------------------

The first loop run gave 23 degrees at a 97 kHz crossover. The 19 kOhm nulling
resistor gave no useful zero, and the bias and start-up pfets at the mirror's
20 um length added 600 um2 of gate to pg. The bias pfet is now W=1 L=4, the
nulling resistor is near 65 kOhm so that its zero lands on the pg pole, and the
second stage runs at W=16 L=2 for about 30 uS. The loop bench gives 68.2 degrees
at 118 kHz.

Systematic offset of the second stage
-------------------------------------

With the second stage at W=8 L=16, x sat 0.25 V below the load diode and the
core nodes differed by 1.7 mV, which is 1.7 % of VREF. The second stage carries
no degeneration of its own, so its source-gate voltage must equal the load's
plus the drop across the load's degeneration resistor. At W=16 L=2 the two
agree within 1 mV and the core nodes within 0.05 mV. A degenerated second stage
was rejected because it divides the gm that sets the pg pole by about three.

Replica conducting before the core
----------------------------------

A start-up replica at L=2 reported current while the L=20 mirror was still off,
because the short device turns on at a lower source-gate voltage, so the
injector let go before the core had started. The replica was given the mirror's
length, and was later replaced by the detector on the R0 drop (below).

Cascodes waiting for the filtered bias
--------------------------------------

The cascode bias sink took its gate from the filtered nbias, so pc stayed near
VDD for 20 us after a 1 us ramp and the core could not conduct although pg was
already low. The sink now takes the unfiltered node, which follows pg at once.
The cascodes keep the mirror currents independent of pc, so this adds no loop
through the bias.

Slow nbias after a fast ramp
----------------------------

With a 10 pF filter capacitor charged by the 0.75 uA bias branch, nbias needed
8 us to rise, the OTA stayed unbiased for about 40 us after a 1 us ramp and
VREF overshot to 1.57 V. The filter is now 5.3 MOhm with 3 pF, which keeps the
pole near 10 kHz, and the start-up holds a bypass switch across the resistor
until the core current is up. A 2 pF hold capacitor still left nbias 27 us away
from its final level at ss_cold (startup_bias row), because the bypass let go
while pg was still moving. In the kept start-up the hold capacitor is
5.4 pF, drained by a fraction of the bias current, and nbias is within 25 mV
of its final level 19.9 us after a 1 us ramp at ss_cold, against at most 20 us.

Models that stop at the slow corner
-----------------------------------

A pfet_01v8 of W=0.42 L=20 stops ngspice at ss with a negative Pclm in that bin,
and an nfet_01v8 of W=0.42 L=20 failed to converge there. The pfet bin of
W=1 L=8 to 20 has the same fault at ss. It shows as a fatal parameter check
only in ngspice's hsa mode, which signoff uses, and otherwise as operating
points that fail gmin and source stepping. No device of the design is 0.42 um
wide at L=20, and every long pfet is W=1.5 L=20.

Injector released below 70 % of the final current
--------------------------------------------------

The startup_release row reads the core current when the start-up lets go for
the last time. The first start-up pulled pg low until a pg replica conducted,
and it let go at 0.91 % of the final current at ss_cold after a 1 us ramp and
at 29.7 % at best, against at least 70 %. The replica has no cascode, so it
conducts while the cascoded core is still charging its nodes, and its threshold
is the source-gate voltage of an nfet, which moves by about 0.3 V across the
corners while the replica voltage does not. Four attempts were made.

1. A cascode on the replica, gated by pc like the core's, let go at 90 % at
   ss_cold but at 14.5 % at typical and 27 % at ff_hot, and the later release
   left nbias 36 us from its final level at typical (startup_bias row).
2. A detector on the R0 drop, the core's own PTAT voltage, compared against the
   offset of a 2:1 lvt pfet pair, let go at 98 % to 367 % of the final current.
   The x clamp, held until that release, let the second stage's sink drive the
   core to three times its final current, so VREF settled in 49 us at typical
   and nbias in 42 us. At ff_hot the bench found no release after the 100 us
   ramp. The pfet pair has no headroom at the zero-current state, where its
   inputs sit at 0 V.
3. The same detector with x clamped to the load diode instead of VDD gave no
   start-up figure at any corner, because the bench's guards found a dead or
   unfinished start. At ff_hot after the 100 us ramp VREF ended below 1 mV with
   the start-up still on.
4. The design of the first circuit. An nfet pair compares the R0 drop against its own offset,
   with a tail from nbias, so the detector is off and reads kick until the OTA
   is biased. While kicking, the start-up injects current into node A and into
   nbias instead of pulling pg, so the OTA itself pulls pg low and nothing
   fights through the Miller capacitor. It lets go at 136 % to 179 % of the
   final current at every corner.

Three faults of attempt 4 were met and mended on the way. With a 1:1 pair once
released, one mismatch sample at ss_cold was released into a low-current state
and started again only 140 us later (startup_mismatch row), so the released
pair is 1.3:1, about 9 mV. A single L=20 pull-up held kick against the
detector at ff_hot, where the R0 drop was 99 mV, so the pull-up is two L=20
devices in series and is on only while kicking. Source resistors on the
injection pfets weakened the injection enough to make ss_cold settle in 49 us,
so the resistors that let the bench read the injection currents sit on the
drain side. A bias injection from an L=10 pfet instead of L=20 holds the
start-up kicking at every corner, so its strength is the parameter to watch
when the corners are closed.

The AC benches found a second operating point at ss_cold with the start-up
kicking and nbias at 1.54 V, from nodesets tuned for typical. The benches'
check against the transient refused it, and the nodesets then set the core
nodes and the R0 drop instead of pg. The start-up of attempt 4 failed at two
crossings that are now corners (fs_cold and ss_cold_low_rc) and was replaced,
as the notes below record.

Injection into the filtered nbias
---------------------------------

At fs_cold (fs, 1.62 V, -40 C, passives high) the first circuit never settled:
its start-up injected into nbias behind the 5.3 MOhm filter, so once the bypass
let go nothing held nbias, which climbed to 1.55 V, and the detector's tail on
nbias raised its own threshold. The start-up now feeds the bias diode's
unfiltered node nraw, through a follower of a replica diode (below), and the
detector's tail hangs from VDD.

Node A below the input pair's threshold
---------------------------------------

At ss_cold_low_rc the L=10 injection into node A held it at 0.37 V, below the
lvt pair's threshold at -40 C, so the OTA could not pull pg and the core waited
about 80 us at zero current. The node A injection is now a switch and 400 um of
0.35 um res_high_po, 2 to 4 uA at every corner, which lifts node A to the
emitter-base voltage of Q1. With L=4 and then 650 um of resistor the same
corner still needed 21 to 26 us to settle, since the start is fastest when node
A is lifted hard.

Detector dead at zero inputs
----------------------------

The nfet detector pair with a tail from VDD had no current once a core had
collapsed to zero, since its gates sit at the core nodes, and kick then stayed
wherever it was. After a release at ff, 1.98 V and -40 C the core fell back to
zero and stayed there, which the tc bench showed as 6400 ppm/C at ff_hot from
the three coldest points. A weak pull-up that was always on left kick in
mid-rail at ff_hot, half injecting. The detector is now an lvt pfet pair, which
conducts with both inputs at 0 V, so a dead core always kicks, followed by an
lvt nfet stage that makes kick_b full swing.

Release that collapsed the core
-------------------------------

Strong pg sinks (an nfet at L=8 on kick, and later a mirror of nraw four times
the branch current) were fought by the second stage while kicking. At the
release the second stage kept pulling pg up, the core current fell to a few
percent within 2 us, the pfet detector kicked again, and the circuit settled
into a relaxation oscillation with a period of 2 to 5 us. The pg pull-down is
now a pfet, which lets go by itself near its threshold above the operating pg,
and kick_b rises over a few us on 1.15 pF, so the node A injection fades while
the loop follows.

Bias injection above the operating level
----------------------------------------

An L=20 pfet feeding nraw, the fastest bias start found, held nraw 54 mV above
its operating level at tt and 102 mV at ff_hot with the core still off. A
3 mm resistor in its place stayed 33 to 46 mV below, but left the OTA so weakly
biased that nbias settled 28.8 us after the ramp at ss_cold (startup_bias row,
limit 20 us), and opening the bias branch while kicking made it slower still.
The kept injection is a follower: F copies the voltage of a replica of the bias
diode fed by 1.8 mm of resistor, charges nraw and nbias at once, and stops
sourcing when the branch's own current lifts nraw past the replica. A DC run of
the follower alone puts nraw 18 mV (ff_hot) to 61 mV (fs_cold) below its
operating level.

Second stage too weak to slew pg
--------------------------------

With the bias held below its operating level, the three sink devices of the
second stage slewed the 30 pF of pg at about 0.04 V/us at ss_cold, and the core
conducted only 20 us after the ramp. The second stage now has six sinks, and
its pfet is W=32 L=2 so that its source-gate voltage still equals the load's.
With six sinks and the W=16 pfet, VREF moved by 0.56 % at tt from the
systematic offset. The loop gains phase margin from the higher second-stage
current (83 degrees at tt) and the supply current rises to 16.4 uA at tt.

Operating points of the AC benches
----------------------------------

With the new start-up, Newton, gmin stepping and source stepping all failed at
ff_hot and fs_cold in signoff's hsa mode, and ngspice's transient fallback
started from the supplies' PWL value at 0 V, so the loop and psrr benches stood
on a dead core and the check against the transient refused them. The AC benches
now have DC supplies, find every operating point by ``optran`` over 10 ms with
a 20 us supply ramp, long enough for the start-up and the filter bypass, and
run their independent power-on transient with ``uic``. The loop bench's copy
that broke the nbias local loop alone held its mirror gates through 1 MH and
1 F, which cannot settle in such a transient. A copy whose mirror gates an
ideal source held at the main copy's pg left that transient unfinished after 6
minutes at ss_cold_low_rc. The bench now has no copy. The mirror gates and the
bias gate each have their own probe, and the local loop is read from the
voltage and current injections at the bias probe, each plus the share of a run
that drives the mirror gates alone which brings them to zero.

Mirror at the edge of triode
----------------------------

With the extracted core, one of the 30 mismatch samples of the startup_mismatch
row at ss_cold ended at -3.4 % of nominal, outside the bench's 3 % guard, and
the spread there was 0.84 % against 0.63 % at tt. The cascode diode (lvt,
W=1 L=4) left only 0.16 V across M1 to M3 at ss_cold, so the cascodes' own
threshold mismatch (3.4 mV sigma at W=10 L=1) reached the branch currents. The
diode is now L=8, which leaves 0.2 to 0.3 V, and the spread is 0.558 % at tt.
The output level moved up by 0.24 % in both ranges, and the temperature
coefficient rose from 24.5 to 28.4 ppm/C at tt, which misses the stretch row
of 25 ppm/C.


Model supply slope taken at 27 C only
-------------------------------------

The first model bench took the gain term (output mirror ratio and OTA offset)
at 1.8 V and the supply slope from 1.62 V and 1.98 V at 27 C. At fs_cold in
the 1.0 V range the model then stood 4.6 mV above the circuit at 125 C, past
the 3 mV of the model row. At fs and 125 C the OTA's systematic offset is
-0.49 mV at 1.8 V and +0.03 mV at 1.62 V, a supply dependence far larger than
at 27 C, because the second stage's sinks and pfet see the supply through the
mirror gate level. The bench now takes the gain term at -40 and 125 C and at
1.62 and 1.98 V, and the model holds both of its parts bilinear in temperature
and supply. The worst difference at the five corners fell to 0.24 mV.

Rejection band edge between sweep points
----------------------------------------

The rejection measurement judged only the points of the AC sweep, and the
sweep of 20 points a decade from 0.5 Hz has none between 8.93 kHz and
10.02 kHz, so the top of the band from DC to 10 kHz was never read. At tt the
figure was 60.6 dB at 8.93 kHz against about 59.9 dB at 10 kHz. The
measurement now adds the gain at both ends of the band by interpolation on
log scales, and a test holds a curve whose worst point falls between two
sweep points.

Model fit at the solver's default tolerance
-------------------------------------------

The gain decks of the model bench read the OTA's systematic offset, a fraction
of a millivolt, from a DC solution of two servo loops at ngspice's default
reltol of 1e-3. At ss, 125 C and 1.62 V the same deck gave -0.055 mV after
gmin stepping and -0.417 mV by direct Newton, when only the last digit of its
bias voltages changed. Every fit deck now converges with reltol 1e-6 and vntol
1 nV, and both cases give -0.0548 mV. The fitted models moved by a few
microvolts, and the worst difference at the five corners went from 0.242 to
0.244 mV.

Input offset read at half its size
----------------------------------

The quad_offset bench drove +v on inp and -v on inn and printed v, so a pair
that saw 2v of input difference was read as v. It gave 0.296 mV where the quad
has 0.593 mV (30 samples at tt, extracted), and the row of 0.45 mV passed. The
bench now reads v(inp) - v(inn) where the imbalance crosses zero, and a second
sweep with 1 mV in series with inp must read back as 1 mV within 2 % at every
corner (row quad_scale of signoff/core.toml). It reads 1.000 mV at all five.

Load degeneration against the second stage's drift
---------------------------------------------------

Raising the load's degeneration drop from 57 mV to 0.2 V cut the quad's offset
to 0.37 mV, but the second-stage pfet, narrowed to keep zero systematic offset
at 27 C, then left +0.32 mV of systematic offset at -40 C and -0.25 mV at
125 C, and the temperature coefficient rose from 28.4 to 46 ppm/C. Tripling the
pair instead, to 1800 um2 a side, loaded nodes A and B and left 57.7 degrees of
phase margin at ss_cold_low_rc. These two runs set the bounds of the quad's
resize.

Supply coupling through the selector
------------------------------------

With lvt gates of W=4 L=0.5 in the trim selector, the supply rejection at
ss_cold fell to 58.4 dB at 10 kHz, against 66.0 dB with the range switch it
replaced, through the gate and well capacitance of the sixteen gates. At
W=2 L=0.5 it is 64.7 dB at ss_cold and 66.9 dB at tt, with 18.6 kOhm through
the two gates in series at ss_cold.

Register writes at ff_hot
-------------------------

The first runs of the register deck at ff_hot took two writes without the
open period (select 5 closed on the same edge that opened select 4), and the
trim_steps bench at ff_hot read codes out of order, with steps from -1.5 % to
+1.4 %. The netlist was right: the same decks pass with trtol=0.3 and
reltol=1e-4, and also with trtol=0.1 and reltol=1e-5, and the Liberty of the
flops gives a negative hold time. ngspice's default truncation-error control
took steps too long at the clock edges. Every deck that writes a code (register,
trim, trim_steps and headroom) now sets trtol=0.3 and reltol=1e-4, and
trim_steps at ff_hot gives steps of 0.551 % to 0.572 %.

Reset test that saw only unknowns
---------------------------------

The first reset test in Icarus read every output as unknown. Icarus returns 1
from $isunknown on a concatenation of known signals, so the outputs are now
gathered on a wire, and $isunknown is applied to the wire.

Model start-up kicked by RANGE
------------------------------

The model's top-of-R3 node settles with one time constant per range, and the
first form took the time constant inside ddt. A RANGE change then moved the
product, so the node dipped and VREF took 18.7 us to settle after a RANGE
change, against 12.8 us in the circuit. The time constant now multiplies
ddt of the node, and the model settles in 12.7 us.

False operating point of the mirror bench
-----------------------------------------

The mirror_ratio bench feeds 3 uA from an ideal source into the diode node da
and starts from zero, and ngspice can settle with da near -2.7 kV, where the
mobility of the mirror devices collapses. It did so in 6 of 30 samples with
single-finger cascodes and in all 30 once they were split, and the row then read
0.568 %, a figure with no meaning. The bench now starts da at 0.55 V with a
nodeset and prints no figure unless da lies between 0 and VDD.

Cascode threshold mismatch in the mirror ratio
----------------------------------------------

With valid operating points the cascodes of 10 um2 (two fingers of W=5 L=1)
left the mirror ratio at 0.312 % on seeds 1 to 30, against the 0.28 % row,
since their threshold mismatch of about 3.4 mV moves the mirror drains. Two
fingers of W=10 L=2 gave 0.294 %, and two of W=20 L=4 (160 um2, the same W/L)
give 0.251 %. Cascodes edited in the extracted netlist alone to 64 and 400
times the area read 0.238 and 0.237 % on 120 seeds, so M1 to M3 set a floor
near 0.237 %. Adding or reordering instances changes which draw each device
gets, and the same size read 0.286 or 0.276 % on seeds 1 to 30 by finger count
and order alone, so the sizes were also judged on 120 seeds.

Resize of the input quad
------------------------

The quad's offset was cut from 0.593 to 0.349 mV by a pair of twice the area
(W=60 L=10 a side) and a load of 256 um2 a side in two interleaved halves,
with 240 um of degeneration, an 85 mV drop. Deeper degeneration was tried and
dropped: 0.2 V across the resistors with the second stage narrowed to W=5 put
x near 0.77 V at ss_cold, the loop left regulation and VREF read 0.659 V, and
a lighter version still swung the systematic offset by about 0.35 mV over the
corners, for a temperature coefficient near 45 ppm/C. A pair of W=90 read
0.359 mV but loaded nodes A and B and left 51.9 degrees at ss_cold_low_rc. The
second stage is W=18, which nulls the systematic offset at tt (+0.011 mV). The
wider fingers put the quad's inner strips 15.5 um from the substrate ring, past
the latch-up rule LU.2, so a p-tap now runs up the middle of the quad.

Dead part in the mismatch tail after the resizes
------------------------------------------------

After the quad and the cascodes were resized, the device order changed the
mismatch draws, and sample 16 of the startup_mismatch row (ss_cold, 100 us
ramp, 1.0 V range) ended with the core at 1e-11 A and the start-up released.
The same sample read VREF near 0 V at -40 C in the trim bench. With the core
dead both detector inputs sit at 0 V, and the released detector then rests on
the 12 to 10 width ratio of its pair, about 13 mV, which the mismatch of its
W=2 L=4 nfet load (8 um2) overturned. The load is now W=4 L=8, four times the
area at the same W/L, and samples 1 to 16 at ss_cold settle within 16.5 to
17.6 us (``signoff sim signoff/impergap.toml startup --corner ss_cold --samples 16``).

A write that left VREF without a tap
------------------------------------

The first register opened every tap at the CLK edge that took a new code and
closed the new tap at the next rising edge, so a write clocked by one edge, as
the pin table described it, left VREF floating on its 10 pF with the read-back
showing the new code. The register now completes a write in one CLK pulse. The
rising edge of the pulse loads the code into rising-edge flops, whose decoded
value opens the old tap at once, and the falling edge loads the closed-tap
flops, which close the new tap (select = closed & decoded). The kit's clock
gate passes CLK to the flops only while an accepted write is pending.

Reset at time zero in the Icarus benches
----------------------------------------

With the flops behind the clock gate, the benches that held RESET_N low from
time zero left every output unknown, since an asynchronous reset in RTL acts
on the edge of RESET_N and the gated clock never ran. The benches now start
RESET_N unknown and drive it low an eighth of a period later, as a power-on
reset falls from an undefined level.

Flops that took an edge wrongly in long time steps
--------------------------------------------------

Three decks lost or corrupted writes that the register takes correctly when
each CLK edge is resolved. At tt, sample 3 of the trim bench with a 1 us
maximum step read back code 6 after code 4 was written: code[1] rose at the
falling edge of the write pulse, which rising-edge flops ignore. The register
deck at ff_hot with ngspice's default truncation control and a 1 ns maximum
step closed the new tap on the rising edge of a write (routed register), and
with Gear integration at 5 ns it made ten errors (synthesised register). All of these runs are correct with a
0.2 ns maximum step. trim_steps at ff_hot with a 0.5 us step lost the writes of
codes 1, 3 and 7, because ngspice set no breakpoints in the later periods of
the repeated CLK source and stepped over the 10 ns pulses. The routed register
held 0.229 ns of hold slack at the fast corner with the 5 % derate (flow_hold
row), so no race was found. Every deck that writes a code now builds each CLK
pulse from the fixture's write_pulse, one PWL source per pulse with corners
every 0.2 ns through each edge and 2 ns beyond it, and the delivered
netlist's header gives the same rule.

Temperature loop of the trim bench
----------------------------------

A first loop over the temperature ends compared a word variable with
``if $place eq cold``, which ngspice evaluated as false without an error, so
the cold and hot runs stayed at 27 C and printed the 27 C levels. It was seen
because the two sets of figures agreed to the last digit. The loop now runs
over the temperatures themselves.

The register through the stock flow
-----------------------------------

Five traps were met on the way to a routed register. Global placement took 25 s
in place of 0.2 s with eight threads on shared cores, because the OpenMP
threads spin while they wait, and OMP_WAIT_POLICY=passive cures it. With a 10 ns
input budget on RESET_N the closed-tap flops, which recover at the falling edge
half a period later, missed recovery by 2 ps, so RESET_N has a 5 ns budget.
write_cdl listed the supplies as vss vdd after the grid's ports were made again,
so the script renames the grid's ports in place and checks the whole port list.
Left to itself, buffer_ports took the delay cell clkdlybuf4s15_1, and the ports
are now left unbuffered, since every cell is simulated as transistors in each
whole-circuit deck. ORFS reads ABC_CLOCK_PERIOD_IN_PS from the SDC's period as
picoseconds, so it is set to 20000 by hand.

The 50 MHz clock bench
----------------------

A free-running 50 MHz CLK from a repeated PULSE source is stepped over by
ngspice where the step is long, as in trim_steps. The clock bench takes its
clock from an XSPICE oscillator and DAC bridge, which places a breakpoint at
every edge. Its edges cost about 20 s of CPU for each microsecond of clock, so
the bench runs the clock for 2 us after the core has settled and reads over the
second microsecond.

Operating points of the AC benches
----------------------------------

The loop and supply-rejection benches found each operating point by a 10 ms
optran on the trapezoidal rule at 1 us steps, once for every analysis. Its last
state rings about the DC level, so the core current read 3.1037 uA against
3.1034 uA from a power-on transient, and with 5 us steps it was 0.3 % off. An
optran with Gear integration at steps of up to 100 us gives the DC state, and
the phase margin then no longer depends on the optran's length (65.703 to
65.726 degrees from 300 us to 100 ms at tt). A uic transient run while optran
was set also ran the whole optran first, so the power-on check now runs before
optran is set. Phase margin and rejection moved by up to 0.12 degrees and
0.4 dB with this change (fs_cold 66.8 to 66.4 dB).

DC sweeps of the whole circuit
------------------------------

A DC sweep of temperature for the tc bench did not converge from one point to
the next, with itl2 at 1000 or gshunt set, and fell back to an optran at every
point. The start-up's follow node has no DC path once the start-up has let go
(1.39 V at the end of a 300 us transient, 0.12 V in DC), so the sweep is not a
faithful stand-in for the transients. During the sweep ngspice also takes the
temperature as time, so the register's reset PWL let go. With DC sources in
place of the PWL ones, every point of the sweep still began with gmin stepping,
about 280 iterations a point against some 1,800 for a whole start-up transient,
and with gshunt at 1e-12 the first point fell back to a transient operating
point that had not ended after ten minutes. The tc bench keeps one transient per
temperature, with a 1 us supply ramp, which halves its CPU time against a 10 us
ramp for the same level.

The register's share of the simulation time
-------------------------------------------

The routed register was 720 transistors against about 150 in the analog core,
and it set the time of every whole-circuit deck. Three points of the tc deck at
tt took 1.6 to 2.0 s of CPU with the register replaced by fixed selects and 14
to 24 s with it, spent in expanding the kit's transistor subcircuits (about 5 s
a run) and in evaluating them at every Newton iteration. The closed taps were
held as eight one-hot flops, and the flow had sized the select gates and clock
buffers up to drives 2 to 8 for loads of a few fF. The closed taps are now held
as a 3-bit code, with each select the product of both codes' decodes, and the
flow uses cells of drive 1 only. That leaves 388 transistors in 52 cells (7
flops), and `make signoff` went from 19 min 3 s and 136 CPU minutes to 6 min
50 s and 51 CPU minutes on this machine.

Operating point at zero supply
------------------------------

With the smaller register, the model bench's whole circuit at 54.29 C found its
operating point at zero supply singular (a PNP's emitter node) and reached it
by gmin stepping, which bench/model.tcl takes as a failed run. The model bench's
whole-circuit transients now start from the unpowered state with uic. The eight
levels at tt were the same to 0.1 uV.

Centring the temperature coefficient
------------------------------------

At tt VREF peaked at 52 C, so the cold end lay 5.1 mV below the peak and the
hot end 2.8 mV (1.0 V range), and a part trimmed at 27 C sat low at -40 C.
Dropping R1's fine units (40 units) moved the peak to 41.1 C but raised the
level by 0.46 %, past the mid code's 0.1 %, and R3 has no step fine enough
to take it back in both ranges. R0's four units left no finer step either.
The balance is now moved at a fixed level by two small steps. R1 takes five
fine units in parallel (40 1/5 units, -0.33 %), and R0 gains a 0.6 um head
segment in the array's centre slot (211 ohm, +0.53 %). A 0.5 um segment
failed Magic's poly.1a rule. The peak is at 41.5 and 40.9 C at tt and the
mid code at +0.016 and +0.027 %. The benches that read the core current
measure the head segment beside the unit, since R0 is no longer whole units.

Phase margin at the low-RC corner
---------------------------------

With the resized quad and the cascodes the loop kept 58.0° at ss_cold_low_rc,
where the Miller capacitor is smallest and the crossover highest (197 kHz).
A 12.8 pF capacitor gave 69.7° there, but it slowed the OTA's bias at
power-up, and startup_bias read 20.6 us at fs_cold against 20 us, with the
supply rejection down to 55.7 dB. The capacitor is now 11.3 pF and the
nulling resistor 85 kOhm in place of 70, so the zero gives phase lead at the
crossover: 68.7° at ss_cold_low_rc, startup_bias 18.6 us and rejection
58.7 dB at worst.

A register deck error at one crossing
-------------------------------------

make crossings with the register deck counted 3 errors at ff, 1.98 V and
-40 C (both passives): a flop took a wrong state, and one write left every
tap open for 53 ns. It happened where RESET_N, TRIM_WRITE and TRIM_DATA
changed in the same nanosecond, with no CLK edge. With a 0.5 ns step limit
the error moved to another write, and with 0.2, 0.1 and 0.05 ns the deck was
right (errors 0, open 12 ns), so it is a time-step artefact of the kind met
at T4, on edges that write_pulse does not shape. The deck now runs at 0.2 ns
at most.

The model bench's dropped stop
------------------------------

In the model bench's whole circuit at eight temperatures, ngspice took the
stop at 60 us set before each later run as a breakpoint in the past and
dropped it, so seven of the eight runs never took the coarse tail that the
comment promised. Each run now goes at the print step alone, and err_mv
moved by 0.0001 mV.

VREF noise
----------

The first noise rows miss two of their limits. From 0.1 Hz to 100 kHz VREF
carries 269 ppm at tt in the 0.6 V range and 320 ppm at ff_hot, against one
12-bit step (244 ppm), and the density at 1 kHz is about twice the white
level that would fill that limit, at every corner. In the tt decks the OTA's
input quad makes 41 to 44 % of the wideband power and the PNPs 30 to 35 %,
which VREF's own pole (44 to 96 kHz) passes, and at 1 kHz the PNPs' flicker
noise makes two thirds of the density. Both rows stand in signoff/pending.

Three attempts on the OTA's current were simulated with signoff sim noise at
tt and ff_hot and not kept (0.6 V range figures). Doubling the tail device
(W 4 to 8 um) gave 236 and 271 ppm, with VREF 1.0 % low through the OTA's
systematic offset. Doubling it with the second-stage pfet narrowed from 18 to
9 um, so that its source-gate voltage follows the load's, gave 238 and 276 ppm
with VREF 0.65 % low and 17.0 uA of supply current. Tripling it with the pfet
at 6 um gave 229 and 258 ppm, VREF 1.2 % low, and a phase margin of 25° at
ss_cold_low_rc. The density stayed at 1.42 to 1.46 ppm/rtHz throughout, since
the PNPs' flicker noise sets it. The quad's current alone does not bring
ff_hot under one step, so the cut needs the PNPs' noise or the core's gain to
VREF as well.


Base resistors and the core's noise gain
----------------------------------------

At ff_hot in the 0.6 V range, at 10 kHz, the input quad makes 56 % of the
noise power, the PNPs 14 %, the mirrors 13 %, the quad's degeneration
resistors 8 % and bgr_res 7 % (ngspice's per-device summary). At 1 kHz the
flicker noise of Q1's base current, across its emitter resistance, makes 38 %
of it.

A resistor equal to the emitter resistance in a PNP's base cancels the
emitter voltage that the base current's noise makes. With 20 um of 0.35 um
res_high_po in Q1's base and another in the common base of Q2 (fce0218, both
in bgr_pnp, drawn and clean in DRC and LVS), signoff sim noise gave 166 to
300 ppm from 0.1 Hz to 100 kHz (238 at tt, 300 at ff_hot), 0.73 to 1.11
ppm/rtHz at 1 kHz and 21 to 23 ppm below 10 Hz, against 198 to 320, 1.32 to
1.58 and 76 to 90 without them. make signoff at fce0218 then missed
spread_target, 0.583 % on the 30 fixed-seed samples against 0.392 % before.
The two new devices come early in the netlist, so every later device takes
other draws and the 30 samples are new parts. On 24 of them the resistors
themselves move VREF by 0.054 % σ (their bases shorted against not, with the
same draws), and 100 samples give 0.479 %, so the design's spread sits near
the row's 0.5 % and a fresh draw of 30 can cross it. The resistors were
taken out again (b5bf1ba), which also undoes their move of the tc stretch
row from 24.8 to 26.5 ppm/°C at fs_cold. On the circuit with the resistors,
doubling the load pfets' width (with the second-stage pfet) moved the
100-sample spread only from 0.479 to 0.463 %.

Larger gains were tried on copies of the noise, loop and start-up decks,
with PNPs added to Q2 and R0 lengthened by an ideal resistor to keep the
temperature coefficient, VREF left 2 to 4 % low, outside the project. The
OTA's share falls with the square of Z_B - Z_A and the PNPs' with that of
the emitter difference, and both grow with Q2's size, but so does the loop
gain. With the base resistors, Q2 of 24 units gave 182 and 232 ppm (tt and
ff_hot) and 0.71 and 0.83 ppm/rtHz, Q2 of 48 units 164 and 210 ppm and 0.65
and 0.75, and Q2 of 80 units 154 and 196 ppm and 0.61 and 0.70. Q2 of 24
units with a second ota_in in parallel and twice the tail gave 156 and 192
ppm and 0.62 and 0.70. Each needs a larger Miller capacitor than 11.3 pF. At
ss_cold_low_rc Q2 of 24 units gave 59.4° with 16.2 pF and 60 kOhm, Q2 of 80
units 53° with 20 pF and 55 kOhm, and the pair of ota_in 48.7° with 32.8 pF
and 45 kOhm. Twice the OTA current with the load scaled alone, at 22.5 pF
and 42 kOhm, gave 66 to 75° but 239 and 275 ppm. More OTA current also
takes the supply margin that the curvature correction's fourth mirror leg
needs (about 3 uA of the 3.8 uA left under the 20 uA row).

The start-up cannot slew the larger capacitor in time. startup_bias rose
from 18.6 us at fs_cold to 24.6 us at 16.2 pF, 27.0 us at 22.5 pF with the
tail boost doubled, and 29.1 us at 20 pF, against 20 us. While the core is
kicked, nbias sits 60 mV under its level at fs_cold, so the second-stage
sink runs at a small part of its current and pg falls at 0.04 to 0.05 V/us. A
sink boost of 24 um during the kick brought the bias in at 14.6 us but held
the core low for 49 to 66 us, and wider boosts left the core at a wrong
level. The noise rows therefore wait on, in this order, a start-up that
slews pg without regard to the Miller capacitor, an OTA offset near the
0.2 mV σ that the curvature correction also needs, so that new devices do
not tip spread_target, and then the base resistors and a larger Q2 with R0,
R1 and the compensation set again.
