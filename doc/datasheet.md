# Impergap datasheet

Impergap is a current-mode bandgap reference for a SKY130 microcontroller. It
gives 0.6 V or 1.0 V on VREF, chosen by RANGE, from a 1.62 to 1.98 V supply over
-40 to 125 °C, for the chip's ADC and brown-out comparators. It is shipped
untrimmed, and a 3-bit trim of its level, held by a register from the chip's
calibration memory, is provided for the products that use it.

The core is a Banba cell. Three matched, cascoded PMOS mirror devices feed node
A (the unit PNP Q1 and R1a to ground), node B (R0 in series with the eight-fold
PNP Q2, and R1b to ground) and the output. A two-stage Miller OTA with an lvt
input pair forces A and B equal, so each branch carries VEB1/R1 + ΔVEB/R0, about
3.1 µA at 27 °C. The output mirror drives the tapped resistor R3. Two fine
ladders in R3 give eight taps about 0.6 V and eight about 1.0 V, and the
selector puts the tap of the active range and of the trim code on VREF through
lvt transmission gates that carry no DC current. All resistors are built from
one res_high_po unit, 2.85 µm by 85.5 µm, and ladder segments of the same
width, so their sheet and temperature coefficients cancel in every ratio. A
start-up watches the drop across R0 and lets go once the core runs near its
final current.

## Block diagram

```
              VDD
   ┌───────────┼────────────┬──────────────┐
 bgr_mirror  bgr_mirror  bgr_mirror        bias ── nbias ──► ota_out
  M1 MC1      M2 MC2      M3 MC3            ▲  ▲
   │ A         │ B         │ top            │  └── nraw ◄─ follower
   │           │           │                │                ▲
 bgr_pnp Q1  bgr_res R0   bgr_res R3       pg ◄── pull-down  │
 bgr_res R1a bgr_pnp Q2    ├── high0..6     │         startup ◄── R0 drop (B, eB)
             bgr_res R1b   ├── low0..7      │          │  │
   │           │        trim_sel ── VREF    │          │  └──► tail boost
   │           │         ▲    ▲ select0..7  │          └──► injection into A
   └─ inn      └─ inp  RANGE  trim_reg ◄── CLK, RESET_N, TRIM_WRITE, TRIM_DATA, TRIM_LOCK
        ota_in ──── x ──── ota_out ── pg_amp ═ pg (mirror and bias gates)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, also the trim register's supply |
| VSS | ground | substrate and PNP collectors |
| RANGE | input | 0 selects 0.6 V, 1 selects 1.0 V, CMOS levels of VDD |
| VREF | output | unbuffered resistor tap, for the external 10 pF and comparator gates, no DC load |
| CLK | input | trim register clock, up to 50 MHz, may run freely between writes |
| RESET_N | input | asynchronous reset of the trim to code 4 with the lock cleared, from the power-on reset |
| TRIM_WRITE | input | with one CLK pulse, loads TRIM_DATA and TRIM_LOCK at the rising edge and closes the new tap at the falling edge, unless locked |
| TRIM_DATA[2:0] | input | trim code |
| TRIM_LOCK | input | written with TRIM_WRITE; once set, every later write is ignored until reset |
| TRIM_CODE[2:0] | output | code held |
| TRIM_LOCKED | output | lock held |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | °C |
| Load on VREF, capacitive, external | | 10 | | pF |
| Load on VREF, DC | | | 3 | nA |
| Supply ramp, 0 to VDD | 1 | | 100 | µs |
| CLK frequency | | | 50 | MHz |

The 10 pF on VREF is not part of the IP. The integrator places it (cap_mim_m3_1,
70.6 µm square, in every bench) next to the comparators. The figures below hold
for that load and the nfet gate of a comparator input. The mirror feeds R3
(327.9 kΩ at tt in the res_ratio bench, ladders included) as a current source,
so VREF sees the part of R3 below its tap, near 194 kΩ in the 0.6 V range and
323 kΩ in the 1.0 V range, plus 18.6 kΩ of the selector at ss_cold. The DC
load limit keeps the error below 0.1 % in the 0.6 V range.

## Electrical characteristics

Typ is tt at code 4, the reset code. Min and max are taken over the five locked
corners of the table below. Where the 40 crossings of doc/crossings.md reach
further, their figure is given in the last column, marked (x). Every figure of
the locked corners is from `signoff run signoff/impergap.toml` in the
clean-clone run of .ci/run at commit 0e96294, with the core (bgr_pnp, bgr_res,
bgr_mirror, ota_in) extracted from its layout with capacitance only, the other
leaves from their schematics, and the routed register as the kit's cell
transistors (source "extracted"). VREF's minimum and maximum are taken over
the tc bench's curves from -40 to 125 °C at every corner, from the same run.
Model figures are marked "model".

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 °C | typical |
| ss_cold | ss | 1.62 V | -40 °C | high |
| ff_hot | ff | 1.98 V | 125 °C | low |
| fs_cold | fs | 1.62 V | -40 °C | high |
| ss_cold_low_rc | ss | 1.62 V | -40 °C | low |

| Parameter | Conditions | Min | Typ | Max | Crossings (x) | Unit | Source |
|---|---|---|---|---|---|---|---|
| VREF, 0.6 V range, code 4 | every corner across -40 to 125 °C | 0.59736 (ff_hot, -40 °C) | 0.60010 | 0.60069 (ss_cold_low_rc, 40 °C) | 0.59653 (x, sf, 1.62 V, -40 °C, passives high) | V | extracted |
| VREF, 1.0 V range, code 4 | every corner across -40 to 125 °C | 0.99578 (ff_hot, -40 °C) | 1.00027 | 1.00127 (ss_cold_low_rc, 40 °C) | 0.99434 (x, sf, 1.62 V, -40 °C, passives high) | V | extracted |
| VREF error from nominal, code 4 | both ranges, each corner at its own temperature, after 150 µs | -0.39 | +0.02 / +0.03 | +0.03 | -0.58 (x) | % | extracted |
| Temperature coefficient, box method | -40 to 125 °C, worst range | 24.5 | 24.7 | 24.8 | | ppm/°C | extracted |
| Supply rejection | 0.6 V range, worst from DC to 10 kHz | 58.7 | 65.3 | 69.0 | | dB | extracted |
| Supply current | tt, 1.8 V, 27 °C | | 16.2 | | | µA | extracted |
| OTA loop phase margin | broken loop | 68.7 | 76.0 | 76.7 | 66.3 (x) | ° | extracted |
| Loop crossover | | 90.5 | 123.1 | 187.4 | | kHz | extracted |
| Loop gain at DC | | 80.5 | 83.2 | 83.2 | | dB | extracted |
| Start-up, VREF within 1 % | after the ramp's end, worst of 1 and 100 µs ramps and both ranges | 17.7 | 20.5 | 34.9 | 37.7 (x) | µs | extracted |
| Start-up, core current below half | after the ramp's end | 6.9 | 8.5 | 19.0 | | µs | extracted |
| Recovery from a supply dip, VREF within 1 % | 20 µs at 1.2 V, after the supply is back | 8.2 | 19.1 | 19.1 | | µs | extracted |
| RANGE change, VREF within 1 % | after the edge, worse direction | 10.1 | 12.9 | 16.6 | | µs | extracted |
| Noise, rms, 0.1 Hz to 100 kHz | worst range, share of VREF | 221 | 269 | 320 | | ppm | extracted |
| Noise, rms, 0.1 to 10 Hz | worst range, share of VREF | 76 | 87 | 90 | | ppm | extracted |
| Trim step between adjacent codes | every code, both ranges | 0.551 | 0.552 to 0.573 | 0.580 | | % | extracted |
| Trim write, VREF within 0.1 % | after the write's CLK pulse, worst write, worse range | 5.8 | 12.7 | 16.4 | | µs | extracted |
| Trimmed VREF error over temperature | every one of 30 parts trimmed at 27 °C, at -40, 42.5 and 125 °C, both ranges | -0.68 | | +0.31 | | % | extracted |
| Selector leakage into VREF | against the ladder without the selector, share of VREF, both ranges | -0.0235 | +0.00029 / +0.00010 | +0.00040 | | % | extracted |
| Model against transistors | -40 to 125 °C, eight temperatures, worst range | 0.19 | 0.25 | 0.40 | | mV | model and extracted |

The crossings in doc/crossings.md were run at commit 29b273e on this circuit
(`make crossings`, the vref, loop and start-up benches and the register's
transistor deck at each of the 40 crossings). No row is missed there.

![VREF against temperature](vref_temperature.png)

## Untrimmed spread

The spread is judged at tt, 1.8 V and 27 °C on 30 fixed-seed mismatch samples
of the whole circuit with the extracted core, at code 4. `make spread100`
records seeds 1 to 100 in doc/spread100.md, at commit 863a462 on this circuit:
σ over mean is 0.430 % in both ranges (3σ 1.29 %).

| Range | Samples | σ over mean | 3σ over mean | Run |
|---|---|---|---|---|
| 0.6 V | 30, seeds 1 to 30 | 0.386 % | 1.16 % | spread row, `signoff run` at commit 0e96294 |
| 1.0 V | 30, seeds 1 to 30 | 0.392 % | 1.18 % | spread row, `signoff run` at commit 0e96294 |
| 0.6 V | 100, seeds 1 to 100 | 0.430 % | 1.29 % | `make spread100` at commit 863a462 |
| 1.0 V | 100, seeds 1 to 100 | 0.430 % | 1.29 % | `make spread100` at commit 863a462 |

![VREF histogram](vref_histogram.png)

Each source's share is read from the drawn leaf alone, on 30 fixed-seed samples
at tt (`signoff run signoff/core.toml` for mirror_ratio and quad_offset, and
`signoff sim signoff/core.toml pnp_pair` and `res_ratio --corner tt --samples 30`,
at commit 1f6745a, whose core is that of b1d03b7, extracted), and referred to VREF through the core's
sensitivities. An OTA offset moves VREF by 1.02 % per mV, and the mirror errors
reach it as ε3 - 1.55 ε2 + 0.55 ε1, both by hand analysis of the core, with ε
of each device taken as the ratio's σ over √2. The PNP and R0 shares are
weighted by the PTAT share of the branch current, 0.443, and R1 by the rest.

| Source | Budget | Leaf figure | Share of VREF σ |
|---|---|---|---|
| OTA offset, input quad and load | 0.45 % | 0.349 mV | 0.356 % |
| mirrors M1, M2, M3 with their cascodes | 0.38 % | M2 against M1, 0.251 % | 0.342 % |
| resistor ratios | 0.13 % | R1/R0 0.079 %, R1a 0.064 %, R3 0.022 % | 0.055 % |
| PNP pair | 0.06 % | ΔVEB 0.077 mV | 0.064 % |
| root sum of squares | 0.60 % | | 0.50 % |

The root sum of the leaf shares, 0.50 %, lies above the whole circuit's
0.44 %. The hand sensitivities are first-order, and each 30-sample σ
scatters by about 13 %, so the table ranks the sources rather than adding up
to the whole.

## Trim

R3 carries two fine ladders of seven segments each, one about the 0.6 V tap
and one below the top of R3 for 1.0 V, so each range has eight taps. The
selector (trim_sel) puts the tap of the written code onto VREF through two lvt
transmission gates in series, an eight-to-one tree for each ladder followed by
the range gates, and none of them carries DC current. A tap scales the PTAT and
CTAT currents together, so the temperature coefficient does not change with
the code. One code step is near 0.55 % of VREF in both ranges, so one code
serves both. The top of R3 is itself the highest tap of the 1.0 V range.

| Code | TRIM_DATA | Tap of the 0.6 V range | Tap of the 1.0 V range | VREF against code 4 |
|---|---|---|---|---|
| 0 | 000 | low0 | high0 | -2.24 % (0.6 V range), -2.23 % (1.0 V range) |
| 1 to 3 | 001 to 011 | low1 to low3 | high1 to high3 | about -1.65 to -0.55 % |
| 4 | 100, the reset code | low4 | high4 | nominal |
| 5 to 7 | 101 to 111 | low5 to low7 | high5, high6, top | about +0.55 to +1.12 %, and +1.68 % (0.6 V range), +1.67 % (1.0 V range) at code 7 |

The codes 0 and 7 are as simulated by trim_steps at tt (`make spread100` at
commit 863a462). The production procedure therefore brings a part within half
a step of nominal when it reads from -1.95 % to +2.51 % untrimmed in the 1.0 V
range. Code 4 has four steps below it and three above, so the reach is wider
for parts that read high. None of the 100 samples of doc/spread100.md lies
outside that range, and the procedure gives them codes 2 to 6.

The selector carries no DC current to VREF, but its off gates leak between the
taps, into the wells and the substrate, and across the off range gate, and
that current moves the tap itself through R3. bench/selector.sp feeds 3.06 µA
into R3 with the selector on it at code 4, and the same current into a second
bgr_res with no selector, and reads VREF against that ladder's tap. The drop
of the leakage across the on path alone, VREF against its own tap, is given
beside it. The selector_leak row holds the first figure to ±0.05 % at every
corner.

| Corner | 0.6 V range | 1.0 V range | On path alone, worst range | On-resistance, 0.6 V / 1.0 V range |
|---|---|---|---|---|
| tt | +0.00029 % | +0.00010 % | +0.0000024 % | 3.6 / 8.4 kΩ |
| ss_cold | -0.00011 % | -0.00024 % | -0.0000027 % | 5.6 / 18.6 kΩ |
| ff_hot | -0.0235 % | -0.0191 % | -0.000081 % | 3.4 / 4.6 kΩ |
| fs_cold | -0.00012 % | -0.00024 % | +0.0000064 % | 5.4 / 11.2 kΩ |
| ss_cold_low_rc | +0.00040 % | +0.00021 % | +0.0000029 % | 3.4 / 16.1 kΩ |

The figures are from `signoff sim signoff/impergap.toml selector` at commit
d51d3e5, and the clean-clone run of 0e96294 gave the same, with R3 extracted and the selector from its schematic. At ff_hot the
leakage draws VREF low by 0.13 mV in the 0.6 V range, less than a twentieth of
a trim step. The bench feeds the same 3.06 µA at every corner, so VREF sits
near 0.537 V at ff_hot, where the core with its low resistors runs a larger
current and the share is somewhat smaller.

### Register

trim_reg (rtl/trim_reg.sv) goes through the kit's stock OpenROAD flow to
detailed routing (`make flow`, rtl/flow.tcl, platform sky130hd). Its 52 routed
cells (7 flops, the clock gate, 29 other cells and 15 tap cells, 388
transistors) run in every whole-circuit deck as the kit's cell transistors, on
VDD. The flow uses cells of the smallest drive only, since the loads are a few
fF and every transistor is simulated in each deck. The netlist is written from
the routed database by rtl/netlist.tcl, with the ports left unbuffered.

| Port | Direction | Function |
|---|---|---|
| CLK | input | register clock, up to 50 MHz, may run freely between writes |
| RESET_N | input | asynchronous reset to code 4 with the lock cleared, from the chip's power-on reset |
| TRIM_WRITE | input | high across a CLK pulse, writes TRIM_DATA and TRIM_LOCK, unless locked |
| TRIM_DATA[2:0] | input | trim code |
| TRIM_LOCK | input | written with TRIM_WRITE; once set, every later write is ignored until reset |
| TRIM_CODE[2:0] | output | code held |
| TRIM_LOCKED | output | lock held |

A write is one CLK pulse with TRIM_WRITE high. The rising edge loads TRIM_DATA
and TRIM_LOCK and opens the tap that was closed, and the falling edge copies
the code into the closed-tap code, which closes the tap of the new code. Each
select is the product of the two codes' decodes, and only one code changes at
an edge, so a write opens the old tap before it closes the new one, and VREF
holds on its 10 pF for the high half of the pulse (10 ns at 50 MHz). A write
of the code already held changes nothing. The kit's clock gate
(sky130_fd_sc_hd__dlclkp_1) passes CLK to the flops only while TRIM_WRITE is
high and the lock is clear, so a free-running CLK draws no flop current and no
write takes place without TRIM_WRITE.

A reset changes both codes at once. The decodes still open the old tap before
they close the mid tap, as simulated below.

| Break before make, simulated | tt | ss_cold | ff_hot | fs_cold | ss_cold_low_rc |
|---|---|---|---|---|---|
| All taps open, write that changes the code | 11 ns | 11 to 12 ns | 11 to 12 ns | 11 ns | 11 to 12 ns |
| Two taps closed, reset from code 0 (reset_overlap_ps) | 0 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| All taps open, reset from code 0 | 546 ps | 681 ps | 430 ps | 651 ps | 681 ps |
| All taps open, reset from code 2, locked | 629 ps | 839 ps | 508 ps | 771 ps | 839 ps |

bench/register.sp writes every code through the routed register as the kit's
cell transistors, with each select loaded by one inverter of the kit's cells,
and resets it from code 2 locked and from code 0. It runs at steps of 0.2 ns
at most, since longer steps let a flop take a wrong state at ff, 1.98 V and
-40 °C (design notes). A tap counts as closed while
its select is above half the supply. The deck reads the open time of a write
on a 1 ns grid, and the overlap and open time of a reset on the transient's
own steps, which are 0.103 ns or shorter for 6 ns from the reset's falling
edge. Its register row counts two selects above half the supply at any step
as an error, and found none at any corner (`signoff sim
signoff/impergap.toml register` at commit d51d3e5, and the clean-clone run of
0e96294 with the same figures) or at any of the 40 crossings (doc/crossings.md). The figures are of the
selects, not of the transmission gates, whose pfet follows its select through
one inverter of the selector.

| Timing, at the register's pins | Value | Source |
|---|---|---|
| CLK period | 20 ns or more | flow SDC |
| TRIM_WRITE, TRIM_DATA, TRIM_LOCK stable before the CLK rising edge | 10 ns | flow SDC input budget |
| TRIM_WRITE, TRIM_DATA, TRIM_LOCK held after the CLK rising edge | 0.8 ns | flow SDC input budget, counted from CLK's arrival at the flops |
| RESET_N released before the CLK rising edge of a write | 15 ns | flow SDC input budget |
| Worst setup slack, slow and fast corners, 5 % derate | 3.226 ns | flow row, routed |
| Worst hold slack, slow and fast corners, 5 % derate | 0.188 ns | flow row, routed |
| Routing DRC and antenna violations | 0 | flow row, routed |
| VREF within 0.1 % of its new level after a write | 16.4 µs worst, limit 25 µs | trim_settle row, from the write's rising edge |

The flow times the register at ss, 1.60 V, -40 °C and at ff, 1.95 V, -40 °C,
the slowest and fastest Liberty views of the kit near the supply range, with
the reset's recovery and removal and the clock gate's checks among the
setup and hold figures. The input budgets count from CLK's arrival at the
flops, not from the CLK pin. The flow's timing run of the routed register, in
the clean-clone run of d41ed42, puts that arrival 0.774 ns after the CLK edge
at the slow corner and 0.239 ns at the fast corner. The hold at the pins is
the slow arrival rounded up. The times before the edge are the budgets' own,
which leaves the arrival as margin at the pins.

A free-running CLK at 50 MHz between writes raises the supply current from
16.24 to 16.64 µA at tt (clock_idd row, limit 20 µA). It moves VREF by at most
0.00010 %, with a ripple of at most 0.00015 %, at every corner (clock_shift and
clock_ripple rows, limits ±0.05 % and 0.01 %). The clock bench runs the clock
for 1 µs after the core has settled and reads over its second half.

### Production procedure

At final test, at 27 °C and 1.8 V, after reset:

1. Measure VREF in the 1.0 V range at code 4, through a path that loads VREF
   with 1 nA or less, leakage included, for example the chip's own ADC against
   the tester's reference. VREF is the tap of R3, with 323 kΩ below it, so a
   10 MΩ meter or tester input reads it 3.2 % low and must not be used.
2. Take the error e = (VREF - 1.0 V) / 1.0 V in percent, and the code
   c = 4 - round(e / 0.55), clamped to 0 to 7.
3. Store c in the chip's calibration memory.
4. After every power-on reset, the boot code writes c with TRIM_LOCK set, in
   one CLK pulse.

The reading must be good to 0.5 mV (0.05 %, a tenth of a step) or better, so
that a reading error moves a part by one code only when it lies within 0.05 %
of a rounding point. A load of 1 nA reads 0.3 mV low at tt. The untrimmed
spread to cover is ±2.0 % (3.5σ of 0.60 % with a centring of up to +0.45 %),
and codes 0 to 7 correct errors from about -1.9 % to +2.5 %.

bench/trim.sp runs this procedure on each fixed-seed sample of the whole
circuit through the register, with 1 nA drawn from VREF during the reading.
At 27 °C the same run then writes the code and reads VREF in both ranges. At
-40 °C and 125 °C each temperature has a run of its own, in which the code is
written and locked after a new power-on reset.

| Figure | 0.6 V range | 1.0 V range | Row and limit |
|---|---|---|---|
| Lowest and highest part after the trim, 27 °C, 30 samples | -0.261 to +0.298 % | -0.240 to +0.300 % | trim_part rows, every sample within ±0.35 % |
| Mean error after the trim, 27 °C | +0.039 % | +0.050 % | trim_mean rows, ±0.1 % |
| σ over mean after the trim, 27 °C | 0.155 % | 0.150 % | trim_spread rows, 0.25 % |
| σ over mean after the trim, -40 °C | 0.157 % | 0.152 % | trim_spread_cold rows, 0.6 % |
| σ over mean after the trim, 125 °C | 0.203 % | 0.200 % | trim_spread_hot rows, 0.6 % |
| untrimmed σ over mean, same samples | 0.439 % | 0.440 % | spread row, 1 % |

The rows at the temperature ends hold a trimmed part to the untrimmed stretch
figure, 0.6 %, and print the spread there. Every figure is from the same
`signoff run` as the electrical characteristics.


## Start-up and supply events

The start-up kicks the core whenever the drop across R0 is below the offset of
its lvt detector pair, which conducts at 0 V, so a dead core is always kicked.
It lets go at 100 % to 158 % of the final core current (worst of each corner). In
the mismatch tail at ss_cold, 30 samples settle within 16.4 to 17.6 µs after a
100 µs ramp. The OTA bias is within 25 mV of final within 17.2 µs (fs_cold) at worst. The
register is held in reset through the ramp, so the reference starts on code 4.

![Start-up](startup.png)

A supply dip to 1.2 V stops the core, and the start-up fires again when the
supply returns. VREF then overshoots for a few microseconds while the mirror
gates come back from 0 V. A change of RANGE does not disturb the core. VREF
settles with the tap's resistance and its load, and the step to 1.0 V is the
slower one.

## Supply rejection and loop

The OTA loop is broken between pg_amp and the mirror gates. The nbias local
loop through the bias leaf returns 0.004 to 0.022 at the main crossover.

![Supply rejection](psrr.png)

![Loop gain and phase](loop.png)

## Noise

VREF carries the noise of the core current, scaled by the tap and filtered by
the tap's resistance and the load. bench/noise.sp finds the operating point of
the whole circuit at code 4, with the register in reset, by 10 ms of Gear
transient on a ramped supply, as the rejection and loop benches do. It checks
VREF there against its level 150 µs after a power-on (within 0.1 %), then runs
ngspice's small-signal noise analysis on VREF from 0.1 Hz to 100 kHz at 20
points per decade. The rms figures integrate the power density by the
trapezoidal rule, and 40 points per decade move them by less than 0.1 % at tt.
ngspice's devices are silent in transient, so every figure here is
small-signal.

Every device of the kit makes noise in this analysis. In a deck of single
devices at tt, outside the project, a res_high_po_2p85 unit gives 4kT/R within
0.01 %, a pnp_05v5_W3p40L3p40 unit at 1.37 µA gives 2qI within 1 % once its
flicker noise is taken off (flicker corner near 75 kHz), and diode-connected
nfet_01v8, nfet_01v8_lvt and pfet_01v8 devices at 2 µA give 1.3 to 2.3 times
4kT·(2/3)·gm at 1 GHz and flicker noise at low frequency. In the whole circuit
at tt the shares of the noise power are as follows, from ngspice's per-device
summary (the last argument of the noise command set to 1).

| Source | 0.1 to 10 Hz | at 1 kHz | 0.1 Hz to 100 kHz |
|---|---|---|---|
| PNPs, flicker (Q1 alone) | 94 % (63 %) | 66 % (45 %) | 28 to 33 % |
| PNPs, shot | below 0.1 % | 1 % | 2 % |
| ota_in, input quad with its loads and degeneration resistors | 2 % | 20 % | 41 to 44 % |
| mirrors M1 to M3 with their cascodes | 4 % | 10 % | 15 % |
| bgr_res | below 0.1 % | 3 % | 6 % |
| ota_out, bias, selector and register | below 0.1 % | 0.1 % | 3.6 to 4.5 % |

The shares differ between the ranges by less than one point, except in the
wideband column, whose spread is given. Every source reaches VREF through the
tap, so the noise as a share of VREF is the same in both ranges below the
output pole. The 1.0 V range has the higher tap resistance and the lower pole,
so it passes less of the white noise.

| Parameter | Range | tt | Worst corner | Limit | Row |
|---|---|---|---|---|---|
| Noise, rms, 0.1 Hz to 100 kHz | 0.6 V | 161.3 µV, 269 ppm | 191.3 µV, 320 ppm (ff_hot) | 244 ppm | noise_total, missed |
| Noise, rms, 0.1 Hz to 100 kHz | 1.0 V | 243.5 µV, 243 ppm | 290.2 µV, 291 ppm (ff_hot) | 244 ppm | noise_total, missed at ff_hot |
| Noise, rms, 0.1 to 10 Hz | 0.6 V | 52.1 µV, 86.9 ppm | 53.6 µV, 89.6 ppm (ss_cold) | 122 ppm | noise_low, met |
| Noise, rms, 0.1 to 10 Hz | 1.0 V | 86.9 µV, 86.9 ppm | 89.4 µV, 89.6 ppm (ss_cold) | 122 ppm | noise_low, met |
| Noise density at 1 kHz | 0.6 V | 916 nV/√Hz, 1.52 ppm/√Hz | 946 nV/√Hz, 1.58 ppm/√Hz (ff_hot) | 0.729 ppm/√Hz | noise_density, missed |
| Noise density at 1 kHz | 1.0 V | 1,525 nV/√Hz, 1.52 ppm/√Hz | 1,575 nV/√Hz, 1.58 ppm/√Hz (ff_hot) | 0.729 ppm/√Hz | noise_density, missed |

The output resistance at VREF is 197 kΩ in the 0.6 V range and 331 kΩ in the
1.0 V range at tt (164 to 218 kΩ and 294 to 383 kΩ over the corners), and the
output pole 71.2 kHz and 44.3 kHz (57.5 to 96.1 kHz and 34.5 to 56.6 kHz).

These figures are from the clean-clone run of .ci/run at commit 0e96294, with
the core extracted and the other leaves from their schematics (source
"extracted", as above). The shares above are from the tt decks of
`signoff sim signoff/impergap.toml noise` at commit 7f67786, before the core
was centred and the loop compensated again, run again in ngspice with the
summary argument added. The
wideband row allows one step of a 12-bit ADC with VREF as its full scale, and
the row below 10 Hz half a step. The density limit is the white density that
fills the wideband limit over the noise bandwidth of the 0.6 V range's output
pole at tt, 244 ppm / √(π/2 × 71.2 kHz). The wideband row is missed at tt in
the 0.6 V range and at ff_hot in both ranges, and met at the three cold corners
(198 to 237 ppm). The density row is missed at every corner by about a factor
of two, and the PNPs' flicker noise carries two thirds of the density power at
1 kHz. Both misses stand in signoff/pending.

![VREF noise density](vref_noise.png)

## Verilog-A model

model/impergap.va is compiled by OpenVAF (`make model`, into
build/model/impergap.osdi) and loaded in ngspice by `pre_osdi`. Its first four
ports are those of the delivered netlist, and three more set the trim code.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | reference of every other port |
| range | input | 0 selects 0.6 V, 1 selects 1.0 V |
| vref | output | the tap, through the tap's resistance |
| trim_code2, trim_code1, trim_code0 | input | the code that the register holds, most significant bit first |

The model has no register. Its code pins stand for the code that
TRIM_CODE[2:0] reads back in the circuit, so a deck ties them to VDD or VSS
at the code that the circuit would hold, code 4 (VDD, VSS, VSS) from reset.
A code pin or RANGE reads 1 above half the supply, through a smooth step
50 mV wide. The model solves the core's equations:

    I_PTAT = (ΔVEB(I_PTAT, T) - Vos(T, VDD)) / R0(T)
    I = I_PTAT + VEB(I_PTAT, T) / R1(T)
    VREF = k(RANGE, code) g(T, VDD) R3(T) I

VEB follows Tsividis with its current term, ΔVEB is VT ln 8 plus an excess
fitted from the pair, R0 has two temperature coefficients, and Vos and g are
the OTA's systematic offset and the output mirror's ratio, each bilinear in
temperature and supply. k is the share of R3 below the tap of the code in the
selected range, one card parameter for each of the sixteen taps (high_tap0 to
high_tap7 in the 1.0 V range, high_tap7 being the top itself, and low_tap0 to
low_tap7 in the 0.6 V range). The top of R3 settles to first order once VDD
passes 1.4 V, with one time constant per range, and VREF takes its share of it
through the tap's resistance, so a RANGE change settles with the tap and its
load alone, as in the circuit.

The command bench (bench/model.tcl) fits every parameter at the corner that it
runs at: VEB and ΔVEB from bgr_pnp at 1 and 2 µA and -40, 27 and 125 °C, R0(T),
the ratios and the taps from bgr_res, g and Vos from bgr_mirror, ota_in,
ota_out and bias at -40 and 125 °C and 1.62 and 1.98 V, and the start-up time
constants and supply current from the whole circuit after a 1 µs ramp in each
range. It writes the card to impergap_model.spice in its run folder, then runs
the whole circuit and the model at code 4 at eight temperatures from -40 to
125 °C, at codes 0 and 7 at -40, 27 and 125 °C, and at code 4 after 1 and
100 µs ramps. The circuit's register takes codes 0 and 7 from one CLK pulse
8 µs after the power-on reset with TRIM_LOCK low, and the bench checks the
read-back of every code. The taps are ratios of one resistor type, so three
temperatures carry the trim law at the outer codes. The bench prints err_mv
(code 4), err_mv_code0 and err_mv_code7, each the worst difference in the range
that it runs, and the model rows hold each to 3 mV.

`make cards` writes the fitted card of every locked corner into model/cards
(CORNER.spice), and the tt card into the defaults of model/impergap.va. The
model_card row holds each committed card to 3 mV against the circuit at its
corner, so a card left behind by a circuit change fails CI. A deck loads the
model and its card as follows, with the trim code on the last three nodes.

    .control
    pre_osdi build/model/impergap.osdi
    .endc
    .include model/cards/tt.spice
    nref vdd vss range vref trim_code2 trim_code1 trim_code0 impergap_tt

tests/cases/model_trim.sp runs these lines with the kit's library, a 10 pF
load on vref and the 1.0 V range, and prints VREF at codes 0, 4 and 7.
tests/test_model_trim.py runs it in ngspice and checks the three levels
against the ratios of the card's taps. The figures of the circuit come from
the kit's continuous models in libs.tech/combined, which the sign-off run
includes, so a deck names the same library,
`.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt` at tt.

| Corner | Model VREF at 27 °C, 0.6 V | Model VREF at 27 °C, 1.0 V | Fitted card, worst difference | Committed card, worst difference | Code 0, worst difference | Code 7, worst difference | Start-up, worst difference |
|---|---|---|---|---|---|---|---|
| tt | 0.60000 V | 1.00010 V | 0.25 mV | 0.25 mV | 0.18 mV | 0.30 mV | 0.27 µs |
| ss_cold | 0.60048 V | 1.00089 V | 0.33 mV | 0.33 mV | 0.26 mV | 0.38 mV | 1.33 µs |
| ff_hot | 0.59968 V | 0.99961 V | 0.19 mV | 0.19 mV | 0.13 mV | 0.24 mV | 0.64 µs |
| fs_cold | 0.60045 V | 1.00084 V | 0.40 mV | 0.40 mV | 0.33 mV | 0.45 mV | 0.79 µs |
| ss_cold_low_rc | 0.60050 V | 1.00098 V | 0.20 mV | 0.20 mV | 0.20 mV | 0.21 mV | 1.68 µs |

| Range | Model VREF at tt and 27 °C, code 0 | Code 4 | Code 7 |
|---|---|---|---|
| 0.6 V | 0.58654 V | 0.60000 V | 0.61009 V |
| 1.0 V | 0.97777 V | 1.00010 V | 1.01685 V |

Every figure of these tables is from the clean-clone run of .ci/run at commit
0e96294.

The supply threshold (1.4 V, since the mirror pfets need up to 1.4 V of
source-gate voltage) and the switch resistance (20 kΩ, near the selector's
18.6 kΩ at ss_cold) are set by hand. The model has no noise, no supply
rejection beyond the fitted supply terms, no overshoot after a dip, and no
register. Its code pins move the tap at once, and the write, the lock and the
read-back are the circuit's alone.

## Core layout

The four leaves of the core are drawn by Magic scripts in Tcl (`make layout`).
Each is clean in Magic's and the kit's KLayout DRC and matches its schematic in
netgen LVS (`signoff run signoff/core.toml` at commit 1f6745a, SIGNOFF PASS).
The other leaves and the register are not drawn yet.

| Leaf | Matching | Area |
|---|---|---|
| bgr_pnp | 5x5 array, Q1 in the centre, the eight Q2 units around it, a ring of 16 dummy units, one guard ring | 1,290 µm² |
| bgr_res | 153 slots in one row, R1a, R1b, R0, R3 and both ladders interdigitated about the centre slot, R0's head segment in it, dummies at both ends | 57,591 µm² |
| bgr_mirror | twelve fingers of M1 to M3 in two mirrored rows about one centroid, dummies at both ends, the cascodes in two fingers each in one common-centroid row between dummies | 5,586 µm² |
| ota_in | input pair as a cross-coupled quad, the two loads in halves in one row between dummies, the two degeneration resistors side by side | 15,564 µm² |
| core | | 80,031 µm² |

![Core layout](core_layout.png)

## Integration rules

- Place the 10 pF on VREF. Keep VREF free of DC load. The tap is near 194 kΩ in
  the 0.6 V range and 323 kΩ in the 1.0 V range, so 3 nA of leakage moves it
  by 0.1 %.
- Route VREF shielded by VSS, away from clocks and digital buses. With 10 pF on
  it, 10 fF from a 1.8 V edge puts 1.8 mV on VREF, which decays with a time
  constant of 2 to 3 µs.
- Wait 25 µs after a RANGE change before an ADC conversion or a comparator
  decision (toggle_settle row, 16.6 µs at worst).
- Ramp VDD in 1 to 100 µs and wait 50 µs after the ramp's end before using
  VREF (startup_settle row, 34.9 µs at worst, 37.7 µs at the crossings).
  After a dip of VDD below 1.62 V, ignore VREF for 50 µs after the supply is
  back (dip_recover row, 19.1 µs at worst), since it can read high while the
  core restarts.
- Hold RESET_N low from power-on until VDD is within its range, and release
  it before the boot code writes the trim. Write the code with TRIM_LOCK set
  in one CLK pulse, then wait 25 µs before using VREF (trim_settle row,
  16.4 µs at worst). CLK may run between writes.
- In a transient that writes a code, resolve each CLK edge with steps of 0.2 ns
  or less through the edge and 2 ns beyond it, for example by PWL corners on
  CLK every 0.2 ns, as the project's decks do. Where RESET_N, TRIM_WRITE or
  TRIM_DATA change together, hold the step to 0.2 ns there too, as the
  register deck does. With ngspice's default truncation control a longer step
  can let a flop take an edge or a state wrongly in simulation (design notes),
  and ngspice can step over the later pulses of a repeated PULSE or PWL source.
- Run ngspice with the kit's spinit as .spiceinit (ngbehavior=hsa and
  ng_nomodcheck), as the figures were made. Without ng_nomodcheck ngspice stops
  at ss and -40 °C on BSIM4's parameter check of an hvt pfet bin in the
  register's hold cells (sky130_fd_sc_hd__dlygate4sd3_1).
- RANGE and the trim inputs are CMOS inputs of the VDD domain. Drive them from
  gates on the same supply.

## Deliverables

| Item | Where |
|---|---|
| leaf schematics | design/*.sch (xschem) |
| register | rtl/trim_reg.sv and rtl/clock_gate.sv, routed by `make flow` and written as cell transistors by `make register` |
| netlist of the whole IP | build/deliver/impergap.spice, written by `make deliver`, subcircuit `impergap` with the pins above in the order VDD VSS RANGE VREF CLK RESET_N TRIM_WRITE TRIM_DATA[2] TRIM_DATA[1] TRIM_DATA[0] TRIM_LOCK TRIM_CODE[2] TRIM_CODE[1] TRIM_CODE[0] TRIM_LOCKED; it needs the kit's device models (the figures come from the continuous library of libs.tech/combined) and sky130_fd_sc_hd.spice |
| layout of the core | build/layout/*.gds, written by `make layout` |
| Verilog-A model and its cards | model/impergap.va, model/cards/*.spice |
| datasheet | this file |

tests/test_deliver.py runs tests/cases/deliver.sp, a plain deck that includes
the delivered netlist and the kit, and checks VREF and the register's read-back
after reset.

## How the figures were made

| Figures | Command | Netlist |
|---|---|---|
| electrical characteristics, spread at 30 samples, trim, register, clock, start-up, rejection, loop, noise, selector, model rows | `signoff run signoff/impergap.toml` at commit 0e96294, in the clean-clone run of .ci/run | extracted core, other leaves schematic, routed register as cell transistors |
| selector leakage, break before make of the register on writes and resets | `signoff sim signoff/impergap.toml selector` and `signoff sim signoff/impergap.toml register` at commit d51d3e5, every locked corner, and the run above with the same figures | R3 extracted, selector schematic, routed register as cell transistors |
| register timing and routing | `flow` bench of the same run (rtl/timing.tcl on the routed database) | routed register, extracted wires |
| core rows, leaf spread shares | `signoff run signoff/core.toml`, and `signoff sim signoff/core.toml pnp_pair` and `res_ratio --corner tt --samples 30`, at commit 1f6745a, whose core is that of b1d03b7 | extracted leaves |
| spread on 100 samples, the trim's reach | `make spread100` at commit 863a462, doc/spread100.md | as above |
| crossings | `make crossings`, doc/crossings.md, at the commit it names | extracted core, other leaves schematic |
| noise shares by device, tt | the tt decks of `signoff sim signoff/impergap.toml noise` at commit 7f67786, with ngspice's summary | extracted core, other leaves schematic, routed register as cell transistors |
| plots | `make plots` at commit 29b273e, which runs `signoff sim` for tc, vref, psrr, loop, startup and noise and draws with doc/plots.py; the rejection and loop plots drawn again with their limits at 863a462 from the same runs | extracted core, other leaves schematic, routed register as cell transistors |
