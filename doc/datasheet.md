# Impergap datasheet

Impergap is a current-mode bandgap reference for a SKY130 microcontroller. It
gives 0.6 V or 1.0 V on VREF, chosen by RANGE, from a 1.62 to 1.98 V supply over
-40 to 125 °C, for the chip's ADC and brown-out comparators. It is shipped
untrimmed.

The core is a Banba cell. Three matched, cascoded PMOS mirror devices feed node
A (the unit PNP Q1 and R1a to ground), node B (R0 in series with the eight-fold
PNP Q2, and R1b to ground) and the output. A two-stage Miller OTA with an lvt
input pair forces A and B equal, so each branch carries VEB1/R1 + ΔVEB/R0, about
3.1 µA at 27 °C. The output mirror drives the tapped resistor R3, and a
transmission gate on RANGE puts its top (1.0 V) or its tap (0.6 V) on VREF. All
resistors are built from one res_high_po unit, 2.85 µm by 85.5 µm, so their
sheet and temperature coefficients cancel in every ratio. A start-up watches the
drop across R0 and lets go once the core runs near its final current.

## Block diagram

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
   │           │        range_sw ── VREF    │          │  └──► tail boost
   │           │           ▲                │          └──► injection into A
   └─ inn      └─ inp      RANGE            │
        ota_in ──── x ──── ota_out ── pg_amp ═ pg (mirror and bias gates)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and PNP collectors |
| RANGE | input | 0 selects 0.6 V, 1 selects 1.0 V, CMOS levels of VDD |
| VREF | output | unbuffered resistor tap, for 10 pF and comparator gates, no DC load |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | °C |
| Load on VREF, capacitive | | 10 | | pF |
| Load on VREF, DC | | | 3 | nA |
| Supply ramp, 0 to VDD | 1 | | 100 | µs |

The figures below hold for the load that every bench uses: 10 pF of
cap_mim_m3_1 and the nfet gate of a comparator input. The mirror feeds R3
(322.8 kΩ at tt in the res_ratio bench) as a current source, so VREF sees the
part of R3 below it, 194 kΩ in the 0.6 V range and 323 kΩ in the 1.0 V range.
The DC load limit keeps the error below 0.1 % in the 0.6 V range.

## Electrical characteristics

Min and max are taken over the five corners of the table below, typ is tt.
Every figure is from `signoff run signoff/impergap.toml` at commit eba593a,
with the core (bgr_pnp, bgr_res, bgr_mirror, ota_in) extracted from its layout
with capacitance only and the other leaves from their schematics (source
"extracted" in the table). Model figures are marked "model".

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 °C | typical |
| ss_cold | ss | 1.62 V | -40 °C | high |
| ff_hot | ff | 1.98 V | 125 °C | low |
| fs_cold | fs | 1.62 V | -40 °C | high |
| ss_cold_low_rc | ss | 1.62 V | -40 °C | low |

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF, 0.6 V range | each corner, after 150 µs | 0.60041 | 0.60270 | 0.60270 | V | extracted |
| VREF, 1.0 V range | each corner, after 150 µs | 0.99729 | 1.00110 | 1.00110 | V | extracted |
| VREF error from nominal | both ranges, each corner | -0.27 | +0.45 / +0.11 | +0.45 | % | extracted |
| VREF from -40 to 125 °C, 0.6 V range | corner's process, supply and passives | 0.59962 | 0.60006 to 0.60287 | 0.60336 | V | extracted |
| VREF from -40 to 125 °C, 1.0 V range | corner's process, supply and passives | 0.99597 | 0.99670 to 1.00138 | 1.00218 | V | extracted |
| Temperature coefficient, box method | -40 to 125 °C, worst range | 27.4 | 28.4 | 28.8 | ppm/°C | extracted |
| Supply rejection | 0.6 V range, worst from DC to 10 kHz | 59.9 | 59.9 | 66.0 | dB | extracted |
| Supply current | tt, 1.8 V, 27 °C | | 16.2 | | µA | extracted |
| OTA loop phase margin | broken loop | 78.3 | 82.9 | 86.4 | ° | extracted |
| Loop crossover | | 99.5 | 132 | 200 | kHz | extracted |
| Loop gain at DC | | 79.7 | 82.9 | 83.1 | dB | extracted |
| Start-up, VREF within 1 % | after the ramp's end, worst of 1 and 100 µs ramps and both ranges | 17.5 | 20.9 | 34.4 | µs | extracted |
| Start-up, core current below half | after the ramp's end | 5.6 | 7.5 | 16.9 | µs | extracted |
| Recovery from a supply dip, VREF within 1 % | 20 µs at 1.2 V, after the supply is back | 7.5 | 14.0 | 17.7 | µs | extracted |
| Overshoot after a supply dip | highest VREF over its final value, worse range | 10.0 | 37.1 | 37.1 | % | extracted |
| RANGE change, VREF within 1 % | after the edge, worse direction | 10.3 | 12.8 | 17.4 | µs | extracted |
| Model against transistors | -40 to 125 °C, eight temperatures, worst range | 0.12 | 0.13 | 0.24 | mV | model and extracted |

The error row is +0.45 % in the 0.6 V range and +0.11 % in the 1.0 V range at
tt. The 25 ppm/°C aim for the temperature coefficient is missed by 3.8 ppm/°C
at ff_hot. Every VREF curve peaks near 50 °C, not at the middle of the range,
which leaves the residue of VEB's curvature tilted.

![VREF against temperature](vref_temperature.png)

## Untrimmed spread

The spread is judged at tt, 1.8 V and 27 °C on 30 fixed-seed mismatch samples
of the whole circuit with the extracted core.

| Range | Mean | σ | σ over mean | 3σ over mean | Lowest and highest sample |
|---|---|---|---|---|---|
| 0.6 V | 0.60191 V | 3.36 mV | 0.558 % | 1.67 % | 0.59421 to 0.61071 V |
| 1.0 V | 0.99980 V | 5.57 mV | 0.557 % | 1.67 % | 0.98719 to 1.01454 V |

![VREF histogram](vref_histogram.png)

Each source's share is read from the drawn leaf alone, on 30 fixed-seed samples
at tt (`signoff sim signoff/core.toml BENCH --corner tt --samples 30` at commit
f6c7cf6, extracted), and referred to VREF through the core's sensitivities. An
OTA offset moves VREF by 1.02 % per mV, and the mirror errors reach it as
ε3 - 1.55 ε2 + 0.55 ε1, both by hand analysis of the core. The PNP and
resistor shares are weighted by the PTAT share of the branch current, 0.443 in
the model's fit at tt.

| Source | Budget | Leaf figure | Share of VREF σ |
|---|---|---|---|
| OTA offset, input quad and load | 0.45 % | 0.296 mV | 0.30 % |
| mirrors M1, M2, M3 | 0.38 % | M2 against M1, 0.274 % | 0.37 % |
| resistor ratios | 0.13 % | R1/R0 0.065 %, R3 0.027 %, R1a 0.019 % | 0.046 % |
| PNP pair | 0.06 % | ΔVEB 0.080 mV | 0.065 % |
| root sum of squares | 0.60 % | | 0.49 % |

The whole circuit gives 0.558 %. The difference from the root sum, about
0.27 %, comes from parts that no leaf bench reads, chiefly the cascodes MC1 to
MC3 and the OTA's second stage. A 30-sample σ itself scatters by about 13 %.

## Start-up and supply events

The start-up kicks the core whenever the drop across R0 is below the offset of
its lvt detector pair, which conducts at 0 V, so a dead core is always kicked.
It lets go at 108 % to 116 % of the final core current (worst of each corner).
In the mismatch tail at ss_cold, 30 samples settle within 17.3 to 19.0 µs after
a 100 µs ramp. The OTA bias is within 25 mV of final within 16.7 µs at worst
(fs_cold).

![Start-up](startup.png)

A supply dip to 1.2 V stops the core, and the start-up fires again when the
supply returns. VREF then overshoots for a few microseconds while the mirror
gates come back from 0 V. A change of RANGE does not disturb the core. VREF
settles with the tap's resistance and its load, and the step to 1.0 V is the
slower one.

## Supply rejection and loop

The rejection is worst at 10 kHz at four corners (at 1.3 Hz at ss_cold). The
OTA loop is broken between pg_amp and the mirror gates. The nbias local loop
through the bias leaf returns 0.010 to 0.023 at the main crossover.

![Supply rejection](psrr.png)

![Loop gain and phase](loop.png)

## Verilog-A model

model/impergap.va is compiled by OpenVAF (`make model`, into
build/model/impergap.osdi) and loaded in ngspice by `pre_osdi`. Its ports are
those of the IP (vdd vss range vref). It solves the core's equations:

    I_PTAT = (ΔVEB(I_PTAT, T) - Vos(T, VDD)) / R0(T)
    I = I_PTAT + VEB(I_PTAT, T) / R1(T)
    VREF = k(RANGE) g(T, VDD) R3(T) I

VEB follows Tsividis with its current term, ΔVEB is VT ln 8 plus an excess
fitted from the pair, R0 has two temperature coefficients, and Vos and g are
the OTA's systematic offset and the output mirror's ratio, each bilinear in
temperature and supply. The top of R3 settles to first order once VDD passes
1.4 V, and VREF takes its share k(RANGE) of it through the tap's resistance, so
a RANGE change settles with the tap and its load alone, as in the circuit.

The command bench (bench/model.tcl) fits every parameter at the corner that it
runs at: VEB and ΔVEB from bgr_pnp at 1 and 2 µA and -40, 27 and 125 °C, R0(T)
and the ratios from bgr_res, and g and Vos from bgr_mirror, ota_in, ota_out and
bias at -40 and 125 °C and 1.62 and 1.98 V. It writes the card to
impergap_model.spice in its run folder, then runs the whole circuit and the
model at eight temperatures from -40 to 125 °C and prints the worst difference.

| Corner | Model VREF at 27 °C, 0.6 V | Model VREF at 27 °C, 1.0 V | Worst difference, 0.6 V | Worst difference, 1.0 V |
|---|---|---|---|---|
| tt | 0.60270 V | 1.00110 V | 0.079 mV | 0.132 mV |
| ss_cold | 0.60319 V | 1.00191 V | 0.064 mV | 0.122 mV |
| ff_hot | 0.60233 V | 1.00049 V | 0.103 mV | 0.171 mV |
| fs_cold | 0.60312 V | 1.00179 V | 0.146 mV | 0.244 mV |
| ss_cold_low_rc | 0.60306 V | 1.00169 V | 0.066 mV | 0.125 mV |

Four defaults of the model are set by hand and not fitted. They are the
start-up time constant (5 µs, from the start-up rows at tt), the supply level
at which it starts (1.4 V, since the mirror pfets need up to 1.4 V of
source-gate voltage), the switch resistance (20 kΩ, an estimate) and the supply
current (16.2 µA, the idd row). No bench compares the model's transients with
the circuit. It has no noise, no supply
rejection beyond the fitted supply terms, and no overshoot after a dip.

## Core layout

The four leaves of the core are drawn by Magic scripts in Tcl (`make layout`).
Each is clean in Magic's and the kit's KLayout DRC and matches its schematic
in netgen LVS (`signoff run signoff/core.toml` at commit eba593a, SIGNOFF
PASS). The other four leaves are not drawn yet.

| Leaf | Matching | Area |
|---|---|---|
| bgr_pnp | 3x3 array, Q1 in the centre, one guard ring | 530 µm² |
| bgr_res | 129 units in one row, R1a, R1b, R0 and R3 interdigitated about the centre slot, two dummies at each end | 46,509 µm² |
| bgr_mirror | twelve fingers of M1 to M3 in two mirrored rows about one centroid, dummies at both ends | 4,764 µm² |
| ota_in | input pair as an ABBA quad, loads side by side | 7,214 µm² |
| core | | 59,017 µm² |

![Core layout](core_layout.png)

## Integration rules

- Keep VREF free of DC load. The tap is 194 kΩ in the 0.6 V range and 323 kΩ
  in the 1.0 V range, so 3 nA of leakage moves it by 0.1 %.
- Route VREF shielded by VSS, away from clocks and digital buses. With 10 pF on
  it, 10 fF from a 1.8 V edge puts 1.8 mV on VREF, which decays with a time
  constant of 2 to 3 µs.
- Keep the 10 pF on VREF. A smaller load speeds a RANGE change but lets
  coupling through.
- Wait 20 µs after a RANGE change before an ADC conversion or a comparator
  decision.
- Ramp VDD in 1 to 100 µs and wait 50 µs after the ramp's end before using
  VREF. After a dip of VDD below 1.62 V, ignore VREF for 20 µs, since it can
  read high while the core restarts.
- RANGE is a CMOS input of the VDD domain. Drive it from a gate on the same
  supply.

## How the figures were made

| Figures | Command | Netlist |
|---|---|---|
| electrical characteristics, spread, start-up, rejection, loop, model rows | `signoff run signoff/impergap.toml` at commit eba593a | extracted core, other leaves schematic |
| leaf spread shares | `signoff sim signoff/core.toml pnp_pair` and `res_ratio --corner tt --samples 30` at commit f6c7cf6, mirror_ratio and quad_offset from `signoff run signoff/core.toml` | extracted leaves |
| plots | `make plots` at commit f6c7cf6, which runs `signoff sim` for tc, vref, psrr, loop and startup and draws with doc/plots.py | extracted core, other leaves schematic |

The circuit, the layout and the benches other than the model's are the same at
f6c7cf6 and eba593a, and the two sign-off runs give equal figures outside the
model row.
