# Impergap

Impergap is a current-mode bandgap reference for a SKY130 microcontroller. It
gives 0.6 V or 1.0 V on VREF, chosen by the RANGE pin, from a 1.62 to 1.98 V
supply over -40 to 125 °C, and it is shipped untrimmed. It feeds the chip's ADC
and brown-out comparators.

The core is a Banba cell. Three matched, cascoded PMOS mirror devices feed node A
(the unit PNP Q1 and R1a to ground), node B (R0 in series with the eight-fold
PNP Q2, and R1b to ground) and the output. A two-stage Miller OTA with an lvt
input pair forces A and B equal, so each branch carries VEB1/R1 + VT ln(8)/R0.
The output mirror drives the tapped resistor R3. R3 carries two fine ladders of
eight taps, one about its 0.6 V tap and one below its top, and the selector
puts the tap of the active range and of the trim code on VREF through lvt
transmission gates that carry no DC current. A 3-bit register, routed through
the kit's stock OpenROAD flow in its standard cells, holds the code from reset
(code 4, the nominal tap) until the boot code writes the factory value and
locks it. A write is one CLK pulse, and the kit's clock gate clocks the
register only during a write. Every resistor is built from one
res_high_po unit, 2.85 um wide and 85.5 um long, so sheet resistance, head
resistance and their temperature coefficients cancel in every ratio.

The start-up compares the drop across R0, the core's own PTAT voltage, with the
offset of an lvt pfet pair whose tail hangs from VDD. The pair conducts with its
inputs at 0 V, so a dead core always kicks. While it kicks, the start-up lifts
node A through a resistor past the OTA's input threshold, charges the bias diode
through a follower of a replica that sits below the diode's operating level,
pulls the mirror gates down with a pfet that lets go at its own threshold, and
doubles the OTA's tail current. It lets go once the core runs near its final
current, and its control line rises over a few microseconds so that the
injection fades while the loop follows.

```
              VDD
   ┌───────────┼────────────┬──────────────┐
 bgr_mirror  bgr_mirror  bgr_mirror        bias ── nbias ──► ota_out
  M1 MC1      M2 MC2      M3 MC3            ▲  ▲
   │ A         │ B         │ top            │  └── nraw ◄─ follower
   │           │           │                │                ▲
 bgr_pnp Q1  bgr_res R0   bgr_res R3       pg ◄── pull-down  │
 bgr_res R1a bgr_pnp Q2    ├── tap          │         startup ◄── R0 drop (B, eB)
             bgr_res R1b   │                │          │  │
   │           │        trim_sel ── VREF    │          │  └──► tail boost
   │           │         ▲    ▲             │          └──► injection into A
   └─ inn      └─ inp  RANGE  trim_reg ◄── CLK, RESET_N, TRIM_*
        ota_in ──── x ──── ota_out ── pg_amp ═ pg (mirror and bias gates)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and PNP collectors |
| RANGE | input | 0 selects 0.6 V, 1 selects 1.0 V (CMOS levels of VDD) |
| VREF | output | unbuffered tap, for an external 10 pF and comparator gates, no DC load |
| CLK | input | trim register clock, up to 50 MHz, may run freely between writes |
| RESET_N | input | asynchronous reset of the trim to code 4, from the power-on reset |
| TRIM_WRITE | input | with one CLK pulse, loads TRIM_DATA and TRIM_LOCK at the rising edge and closes the new tap at the falling edge, unless locked |
| TRIM_DATA[2:0] | input | trim code |
| TRIM_LOCK | input | written with TRIM_WRITE, ignores every later write until reset |
| TRIM_CODE[2:0], TRIM_LOCKED | output | read-back of the code and the lock |

## Results

Every figure below comes from `signoff run signoff/impergap.toml` (run by
`make check`) in the clean-clone run of `.ci/run` at commit 0e96294. The core
(bgr_pnp, bgr_res, bgr_mirror and ota_in) is simulated from its drawn layout,
extracted with capacitance only, the other leaves from their xschem schematics
with estimated wire loads, and the trim register, routed by the kit's stock
OpenROAD flow, as the kit's cell transistors. VREF is at code 4, the reset
code, except in the trim rows. The model rows compare the Verilog-A model with
that circuit. The corners are those of the locked limits. doc/datasheet.md
gives the same figures as min, typ and max.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 °C | typical |
| ss_cold | ss | 1.62 V | -40 °C | high |
| ff_hot | ff | 1.98 V | 125 °C | low |
| fs_cold | fs | 1.62 V | -40 °C | high |
| ss_cold_low_rc | ss | 1.62 V | -40 °C | low |

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | ss_cold_low_rc |
|---|---|---|---|---|---|---|
| VREF error, 0.6 V range | ±0.5 % at tt, ±3 % at corners | +0.02 % | -0.30 % | -0.39 % | -0.31 % | -0.29 % |
| VREF error, 1.0 V range | ±0.5 % at tt, ±3 % at corners | +0.03 % | -0.28 % | -0.38 % | -0.30 % | -0.27 % |
| VREF sigma over mean, untrimmed, 30 samples (0.6 V / 1.0 V) | 1 % (stretch 0.6 %, target 0.5 %) | 0.386 % / 0.392 % | | | | |
| Temperature coefficient, box method, worst range | 50 ppm/°C (stretch 25) | 24.7 | 24.6 | 24.8 | 24.8 | 24.5 |
| Supply rejection, DC to 10 kHz, 0.6 V range | at least 40 dB | 65.3 dB | 62.8 dB | 69.0 dB | 66.4 dB | 58.7 dB |
| OTA loop phase margin | at least 55° | 76.0° | 76.7° | 74.7° | 73.6° | 68.7° |
| Loop crossover | | 123 kHz | 162 kHz | 90 kHz | 186 kHz | 187 kHz |
| VREF within 1 % after the ramp, worst of 1 and 100 us | at most 50 us | 20.5 us | 31.2 us | 18.3 us | 34.9 us | 17.7 us |
| Core current below half, after the ramp | at most 50 us | 8.5 us | 14.8 us | 6.9 us | 19.0 us | 10.6 us |
| Supply current | at most 20 µA | 16.2 µA | | | | |
| Model against transistors, worst range | at most 3 mV | 0.25 mV | 0.33 mV | 0.19 mV | 0.40 mV | 0.20 mV |
| Committed model card against transistors | at most 3 mV | 0.25 mV | 0.33 mV | 0.19 mV | 0.40 mV | 0.20 mV |
| Model against transistors at code 0, worst range | at most 3 mV | 0.18 mV | 0.26 mV | 0.13 mV | 0.33 mV | 0.20 mV |
| Model against transistors at code 7, worst range | at most 3 mV | 0.30 mV | 0.38 mV | 0.24 mV | 0.45 mV | 0.21 mV |
| Model start-up against the circuit's | at most 5 us | 0.27 us | 1.33 us | 0.64 us | 0.79 us | 1.68 us |
| Start-up in mismatch, 100 us ramp, 30 samples | at most 50 us | | 19.4 us | | | |
| nbias within 25 mV of final, after the ramp | at most 20 us | 9.3 us | 14.2 us | 8.8 us | 18.6 us | 11.6 us |
| Core current when the start-up lets go | at least 70 % | 127 % | 103 % | 126 % | 131 % | 101 % |
| VREF within 1 % after a 20 us dip to 1.2 V, worst range | at most 50 us | 19.1 us | 12.9 us | 8.2 us | 17.0 us | 11.0 us |
| VREF within 1 % after a RANGE change, worse direction | at most 25 us | 12.9 us | 16.6 us | 10.4 us | 16.2 us | 10.1 us |
| VREF noise, rms from 0.1 Hz to 100 kHz, worst range | at most 244 ppm of VREF | **269 ppm** | 237 ppm | **320 ppm** | 221 ppm | 229 ppm |
| VREF noise, rms from 0.1 to 10 Hz, worst range | at most 122 ppm of VREF | 87 ppm | 90 ppm | 82 ppm | 76 ppm | 79 ppm |
| VREF noise density at 1 kHz, worst range | at most 0.729 ppm/√Hz | **1.53** | **1.50** | **1.58** | **1.33** | **1.33** |
| VREF at code 4 against nominal (0.6 V / 1.0 V) | ±0.1 % at tt | +0.016 % / +0.027 % | | | | |
| Smallest and largest trim step, both ranges | 0.4 to 0.7 % | 0.552 to 0.573 % | 0.553 to 0.575 % | 0.551 to 0.571 % | 0.553 to 0.580 % | 0.554 to 0.576 % |
| VREF within 0.1 % after a one-pulse code write, worse range | at most 25 us | 12.7 us | 16.4 us | 10.2 us | 15.9 us | 10.1 us |
| Trimmed sigma over mean, 27 °C, 30 samples (0.6 V / 1.0 V) | 0.25 % | 0.163 % / 0.157 % | | | | |
| Trimmed sigma over mean at -40 and 125 °C (0.6 V / 1.0 V) | 0.6 % | 0.161 % / 0.156 % at -40 °C, 0.218 % / 0.213 % at 125 °C | | | | |
| Trimmed error of every part, 27 °C, 30 samples (0.6 V / 1.0 V) | ±0.35 % | -0.251 to +0.295 % / -0.247 to +0.287 % | | | | |
| Trimmed mean error, 27 °C, 30 samples (0.6 V / 1.0 V) | ±0.1 % | +0.019 % / +0.028 % | | | | |
| Trimmed error of the typical part, 1.0 V range | ±0.35 % | +0.027 % | | | | |
| Worst trimmed error of every part at -40, 42.5 and 125 °C, 30 samples (0.6 V / 1.0 V) | ±1 % | -0.679 to +0.306 % / -0.656 to +0.299 % | | | | |
| Selector leakage against the ladder without it, share of VREF, worst range | ±0.05 % | +0.0003 % | -0.0002 % | -0.0235 % | -0.0002 % | +0.0004 % |
| Output branch at the highest code in a part 2 % high | ±0.1 % | -0.0007 % | -0.0013 % | -0.0004 % | -0.0014 % | -0.0014 % |
| Register as cell transistors, one-pulse writes and resets, errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Register bench and reset test in Icarus, failures and unknowns | 0 | 0 and 0 | | | | |
| Routed register, worst setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 3.226 ns and 0.188 ns | | | | |
| Routed register, routing DRC and antenna violations | 0 | 0 | | | | |
| Supply current with CLK at 50 MHz | at most 20 µA | 16.63 µA | | | | |
| VREF shift with CLK at 50 MHz, worst range | ±0.05 % | -0.00010 % | -0.00008 % | -0.00002 % | +0.00013 % | -0.00001 % |
| VREF ripple with CLK at 50 MHz, worst range | at most 0.01 % | 0.00010 % | 0.00005 % | 0.00015 % | 0.00005 % | 0.00005 % |

Rows that the locked limits do not hold are the project's own, kept in
signoff/impergap.toml with their reasons: the spread target, the committed
card, the model at codes 0 and 7 and the model's start-up, the start-up in
mismatch, its bias and its release, the dip, the RANGE change, the noise rows,
the trim rows (steps, settling, mid code, spread, every part, the mean, the
typical part and every part's worst error over temperature), the selector,
headroom and register rows, and the clock rows. The dip and RANGE rows serve
the ADC and brown-out users. A dip stops the core and its recovery is held to
the start-up time, and firmware waits a fixed time after writing RANGE or a
code. The clock rows hold the supply current and VREF with CLK running at
50 MHz between writes. The noise rows hold VREF's noise to one step of a 12-bit
ADC that takes VREF as its full scale (0.1 Hz to 100 kHz), to half a step below
10 Hz, and the density at 1 kHz to the white level that would fill the first.
The wideband row is missed at tt and ff_hot and the density row at every
corner (figures in bold). Both stand in signoff/pending with their causes, so
the models configuration ends in SIGNOFF OPEN, and the core configuration in
SIGNOFF PASS. The stretch row for the temperature coefficient is met at every
corner (24.8 ppm/°C at worst).

The start-up, vref and loop benches and the register's transistor deck were
run at each of the 40 crossings of process, supply, temperature and passives by
`make crossings` at commit 29b273e, on this circuit. doc/crossings.md holds the
table. No row is missed there: the phase margin is 66.3° at worst (fs, 1.62 V,
-40 °C, passives low), VREF lies within -0.58 % of nominal, the start-up settles
within 37.7 µs and the register makes no error. `make spread100` at 863a462
gives σ over mean of 0.430 % in both ranges on seeds 1 to 100
(doc/spread100.md).

## Verilog-A model

model/impergap.va gives VREF as a function of temperature, supply, RANGE and
the trim code, which three pins after vdd, vss, range and vref set, with
start-up as first-order settling on an internal node. It solves the core's
equations for the PTAT current, with VEB after Tsividis, the pair's ΔVEB as
fitted, R0(T), the resistor ratios and the sixteen taps of R3, and the output
mirror ratio and OTA offset bilinear in temperature and supply. `make model`
compiles it with OpenVAF into build/model/impergap.osdi.

bench/model.tcl is the command bench `model`. At each corner it fits the
model's parameters from the leaves alone (bgr_pnp at two currents and three
temperatures, bgr_res at three temperatures, and the mirror, OTA and bias
leaves at two temperatures and two supplies), and the start-up time constants
and supply current from the whole circuit after a 1 us ramp. It then runs the
whole circuit and the model at eight temperatures from -40 to 125 °C and prints
err_mv, the worst difference, card_err_mv, the same for the card committed in
model/cards for that corner, and startup_error_us, the model's start-up against
the circuit's after 1 and 100 us ramps. It also writes codes 0 and 7 into the
circuit's register, one CLK pulse after the power-on reset, and prints
err_mv_code0 and err_mv_code7, the worst differences at -40, 27 and 125 °C at
those codes. It exits non-zero when a simulation fails, a figure is missing,
the committed card is missing or a card holds a parameter that the model lacks.
`make cards` writes the card of every locked corner and the tt card as the
model's defaults, and tests/test_model_cards.py checks that the defaults are
the tt card.

The planted fault tests/faults/pnp_unit_open.patch leaves out the via of one
Q2 unit in layout/bgr_pnp.tcl, so Q2 is seven units. The model refits from the
faulty leaf and follows it, so the fault is declared on the vref_typ and
vref_corners rows. On a copy with the patch applied at commit bdfce7c, vref
gave -2.90 % and -2.89 % at tt and -4.16 % and -4.15 % at ff_hot, which fails
vref_corners. At commit 9ba3510 the same slip gave 94.1 ppm/°C on the tc row,
on which it was judged until the tc bench's 34 transients at every corner were
found to take most of the faults' time. The faults check of each `signoff run`
plants it again.

A planted logic fault, tests/faults/select_reset_code.patch, resets the
closed-tap code to zero instead of the mid code, so no tap is closed after
reset. The register's Icarus bench counts 266 failures on it (logic_bench).

A planted fault of the production procedure,
tests/faults/trim_code_off_by_one.patch, takes the code as 3 - round(e/step)
in place of 4 - round(e/step), so every part ships a step low with the spread
unchanged. It is declared on trim_typical, the typical part's trim, a single run,
since a fault reruns its row and the per-sample rows take thirty runs.

## Core layout

`make layout` draws the four leaves of the core with the Magic scripts in
layout/ into build/layout. Each is clean in Magic's and the kit's KLayout DRC
and matches its schematic in netgen LVS, as `signoff run signoff/core.toml`
checks at commit 1f6745a and again in the clean-clone run at 0e96294 (SIGNOFF
PASS both times). doc/core_layout.png shows them, made by
layout/picture.py.

| Leaf | Matching | Area |
|---|---|---|
| bgr_pnp | 5x5 array, Q1 in the centre, the eight Q2 units around it, a ring of 16 dummy units | 1,290 µm² |
| bgr_res | 153 slots in one row, R1a, R1b, R0, R3 and both trim ladders interdigitated about the centre slot, R0's head segment in it, dummies at both ends | 57,591 µm² |
| bgr_mirror | twelve fingers of M1 to M3 in two mirrored rows about one centroid, dummies at both ends, the cascodes in two fingers each in one common-centroid row between dummies | 5,586 µm² |
| ota_in | input pair as a cross-coupled quad, the load halves in one row between dummies, the two degeneration resistors side by side | 15,564 µm² |
| core | | 80,031 µm² |

signoff/core.toml judges each drawn leaf alone at the five corners, on its
extracted netlist.

| Row | Limit | Result |
|---|---|---|
| ΔVEB of the pair above VT ln 8, 1.37 µA each | 0.5 to 2 % | 1.10 % to 1.32 % |
| R1/R0 against 40 1/5 units over 4 units and the head segment | ±0.5 % | below 1e-9 % |
| M2 against M1, sigma of 30 samples at tt | 0.28 % | 0.251 % |
| Input offset of the quad and load, sigma of 30 samples at tt | 0.45 mV | 0.349 mV |
| A planted 1 mV input read by the quad bench | 0.98 to 1.02 mV | 1.000 mV |

A planted layout fault (tests/faults/r1b_on_na.patch) wires R1b to node A in the
layout script, and LVS catches it.

## Use

    make            # netlists the leaves, routes the register, draws the core, and runs the vref bench at tt in both ranges
    make flow       # runs the register through the kit's stock OpenROAD flow into build/flow
    make layout     # draws the core into build/layout
    make model      # compiles the Verilog-A model into build/model
    make deliver    # writes build/deliver/impergap.spice, the netlist of the whole IP for the chip's decks
    make check      # the test command: netlists, delivers, runs pytest, runs signoff run on every configuration in signoff/, prints signoff/pending
    make cards      # refits the model card of every locked corner into model/cards and the model's defaults (not run by CI)
    make spread100  # the untrimmed spread on 100 samples at tt, into doc/spread100.md (not run by CI)
    make plots      # remakes the PNGs of doc/ from signoff sim runs (not run by CI)
    make crossings  # the start-up, vref, loop and register benches at the 40 crossings, into doc/crossings.md (not run by CI)

`.ci/run` builds the netlists, the routed register, the layouts, the model and
the delivered netlist with `make -j4` on the clean checkout, and then runs
`make check`. They need:

- `signoff`, the project's sign-off command. Only a run that ends in
  SIGNOFF PASS is signed off. At commit 0e96294 the core configuration ends
  in SIGNOFF PASS and the models configuration in SIGNOFF OPEN, on the two
  noise rows of signoff/pending alone.
- ngspice 45, xschem 3.4, Magic 8.3, netgen, KLayout, OpenVAF, Icarus Verilog,
  Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (platform
  sky130hd), tclsh and the sky130A kit under `$PDK_ROOT`.
- Python 3.11 with pytest, klayout and matplotlib (`.ci/run` installs them from
  PyPI).

signoff/pending lists what is still open. It holds the missed wideband noise
and noise density rows, with their worst figures and causes.

On a clean clone of commit 0e96294 on this machine's 8 cores, `.ci/run` took
11 min 56 s of wall time and 79 min 32 s of CPU time (user plus system, as
`time` prints it). The models configuration's rows took 623 s and its five
planted faults 39 s of that. A clean clone of 8cbd2d2, whose changes after
0e96294 are documents and the delivered netlist's header, took 11 min 18 s
and 76 min 15 s with the same figures and verdicts. A clean clone of 79adba3,
whose circuit is again that of 0e96294 (the PNP base resistors of fce0218
were taken out at b5bf1ba, design notes), took 15 min 56 s and 98 min 2 s
with the same figures and verdicts. A clean clone of ffa664b,
before the noise, the model's code rows and the slower register deck, took
11 min 29 s and 75 min 0 s, both configurations in SIGNOFF PASS. Before the
register was cut to drive-1 cells and a 3-bit closed-tap code, clean clones of
9cb4e22, 5f86732, a50d8ec and 2f22c9d took 18 min 24 s to 20 min 33 s and 127
to 140 CPU minutes with the same rows, corners and samples.

## Layout of the tree

| Path | Contents |
|---|---|
| design/ | the xschem leaves: bgr_pnp, bgr_res, bgr_mirror, ota_in, ota_out, bias, startup, trim_sel |
| rtl/ | the trim register and its clock gate in SystemVerilog, its SDC, the script that runs the kit's stock OpenROAD flow, and the OpenROAD scripts that write the routed cells as transistors and their slacks |
| layout/ | the Magic scripts that draw the core's four leaves, and the script of its picture |
| netlist/ | the hand-written top (impergap_open and the impergap wrapper, with estimated wire loads for the leaves not drawn) and the script that writes the delivered netlist |
| bench/ | the ngspice benches: vref, tc, psrr, loop, startup, idd, dip, toggle, trim, trim_steps, headroom, selector, register, clock, noise, their fixture, the command benches model.tcl, logic.tcl (with the register's Icarus benches) and flow.tcl (the routed register's slacks and violations), and the benches of the drawn leaves (pnp_pair, res_ratio, mirror_ratio, quad_offset) |
| model/ | the Verilog-A model, the fitted card of every locked corner in model/cards, and cards.tcl that writes them |
| crossings/ | the configuration and the Tcl script of `make crossings` |
| measure/ | the box-method temperature coefficient and the worst supply rejection, read from the tc and psrr decks |
| signoff/ | the locked limits, the configuration of the whole reference, the configuration of the drawn core, and the pending list |
| tests/ | pytest tests of the measurements, the plots, the model cards and the delivered netlist, their cases, and the planted faults |
| doc/ | the datasheet, the design review table, the design notes, the crossings, the 100-sample spread and its script, the plot script and its PNGs, and the picture of the core |

The leaf netlists and the register's are built into build/netlist by
`make netlist` and the layouts into build/layout by `make layout`, and neither
is committed. `impergap_open`
brings out the OTA output (pg_amp), the mirror gates (pg) and the bias gate
(pg_bias) as separate ports, so the loop bench breaks the main loop and the
nbias local loop without a copy of the top.
