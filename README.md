# Impergap

Impergap is a current-mode bandgap reference for a SKY130 microcontroller. It
gives 0.6 V or 1.0 V on VREF, chosen by the RANGE pin, from a 1.62 to 1.98 V
supply over -40 to 125 °C, and it is shipped untrimmed. It feeds the chip's ADC
and brown-out comparators.

The core is a Banba cell. Three matched, cascoded PMOS mirror devices feed node A
(the unit PNP Q1 and R1a to ground), node B (R0 in series with the eight-fold
PNP Q2, and R1b to ground) and the output. A two-stage Miller OTA with an lvt
input pair forces A and B equal, so each branch carries VEB1/R1 + VT ln(8)/R0.
The output mirror drives the tapped resistor R3, and a transmission gate on RANGE
puts its top (1.0 V) or its tap (0.6 V) on VREF. The start-up watches the drop
across R0 and, until the core runs above its final current, injects current
into node A and into the OTA bias so that the OTA itself pulls the mirror gates
low. Every resistor is built from one 2 um wide res_high_po unit, so sheet
resistance, head resistance and their temperature coefficients cancel in every
ratio.

```
              VDD
   ┌───────────┼────────────┬──────────────┐
 bgr_mirror  bgr_mirror  bgr_mirror        bias ── nbias ──► ota_out
  M1 MC1      M2 MC2      M3 MC3            ▲        ▲
   │ A         │ B         │ top            │ pg     │ bypass, injection
   │           │           │                │        │
 bgr_pnp Q1  bgr_res R0   bgr_res R3       pg      startup ◄── R0 drop (B, eB)
 bgr_res R1a bgr_pnp Q2    ├── tap          │        │
             bgr_res R1b   │                │        └──► injection into A
   │           │        range_sw ── VREF    │
   │           │           ▲                │
   └─ inn      └─ inp      RANGE            │
        ota_in ──── x ──── ota_out ── pg_amp ═ pg (mirror and bias gates)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and PNP collectors |
| RANGE | input | 0 selects 0.6 V, 1 selects 1.0 V (CMOS levels of VDD) |
| VREF | output | unbuffered tap, for 10 pF and comparator gates, no DC load |

## Results

Every figure below comes from `signoff run signoff/impergap.toml` (run by
`make check`) on the schematic: the xschem leaves with estimated wire loads, no
layout extracted. Corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, -40 °C, high
resistance and capacitance) and ff_hot (1.98 V, 125 °C, low resistance and
capacitance). Mismatch rows use 30 fixed-seed samples.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VREF error, 0.6 V range | ±0.5 % at tt, ±3 % at corners | +0.21 % | -0.17 % | -0.08 % |
| VREF error, 1.0 V range | ±0.5 % at tt, ±3 % at corners | -0.13 % | -0.51 % | -0.42 % |
| VREF sigma over mean, untrimmed (0.6 V / 1.0 V) | 1 % (stretch 0.6 %) | 0.646 % / 0.638 % | | |
| Temperature coefficient, box method, worst range | 50 ppm/°C (stretch 25) | 24.6 ppm/°C | 21.8 ppm/°C | 25.5 ppm/°C |
| Supply rejection, DC to 10 kHz, 0.6 V range | at least 40 dB | 58.3 dB | 54.2 dB | 61.2 dB |
| OTA loop phase margin | at least 55° | 68.3° | 71.7° | 67.8° |
| Loop crossover | | 120 kHz | 141 kHz | 94 kHz |
| VREF within 1 % after the ramp, worst of 1 and 100 us | at most 50 us | 24.9 us | 39.4 us | 23.3 us |
| Core current below half, after the ramp | at most 50 us | 7.8 us | 18.3 us | 12.1 us |
| Supply current | at most 20 µA | 15.2 µA | | |
| Start-up in mismatch, 100 us ramp, 30 samples | at most 50 us | | 35.3 us | |
| nbias within 25 mV of final, after the ramp | at most 20 us | 8.8 us | 19.9 us | 13.5 us |
| Core current when the start-up lets go | at least 70 % | 172 % | 172 % | 136 % |
| Model against transistors | at most 3 mV | not built | | |

The three rows above the model are the project's own, kept in
signoff/impergap.toml. The model row stands open in signoff/pending with the
parts not built yet. The stretch rows for spread (0.646 %) and temperature
coefficient (25.5 ppm/°C at ff_hot) are missed and gate nothing.

## Use

    make          # netlists the leaves and runs the vref bench at tt in both ranges
    make check    # the test command: netlists, runs pytest, runs signoff run, prints signoff/pending

`make check` is what CI runs, from `.ci/run`. It needs:

- `signoff`, the project's sign-off command. Only a run that ends in
  SIGNOFF PASS is signed off. The run ends in SIGNOFF OPEN, because the items
  in signoff/pending are still open.
- ngspice 45, xschem 3.4 and the sky130A kit under `$PDK_ROOT`.
- Python 3.11 with pytest (`.ci/run` installs it from PyPI).

## Layout of the tree

| Path | Contents |
|---|---|
| design/ | the xschem leaves: bgr_pnp, bgr_res, bgr_mirror, ota_in, ota_out, bias, startup, range_sw |
| netlist/impergap.spice | the hand-written top: impergap_open and the impergap wrapper, with estimated wire loads grouped by leaf |
| bench/ | the ngspice benches: vref, tc, psrr, loop, startup, idd, and their fixture |
| measure/ | the box-method temperature coefficient and the worst supply rejection, read from the tc and psrr decks |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | the design review table and the design notes |

The leaf netlists are built into build/netlist by `make netlist` and are not
committed. `impergap_open` brings out the OTA output (pg_amp), the mirror gates
(pg) and the bias gate (pg_bias) as separate ports, so the loop bench breaks the
main loop and the nbias local loop without a copy of the top.
