Design notes
============

Each note records a failure met while the first cut was brought up at the
typical corner, its cause and the fix that the design now carries. Figures are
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
and an nfet_01v8 of W=0.42 L=20 failed to converge there. No device of the
design is 0.42 um wide at L=20, and the long pull-ups are W=1 L=20.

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
4. The kept design. An nfet pair compares the R0 drop against its own offset,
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
check against the transient refused it, and the nodesets now set the core
nodes and the R0 drop instead of pg.
