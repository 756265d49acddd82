# SIECAR

SIECAR is the BPSK uplink carrier generator of an implanted telemetry chip,
built as SKY130 IP for 1.8 V (1.62 to 1.98 V, 0 to 70 C). An 8-bit R-2R
ladder sets a voltage, a two-stage Miller buffer turns it into the supply of
a five-stage ring, a level restorer brings the ring's swing up to VDD, a kit
XOR flips the carrier's phase with the data, and a class-B thick-oxide NMOS
drives the coil's tank. At power-up a binary search counts carrier cycles
against a 1 MHz reference and picks the code that puts the carrier within 1%
of 28.5 MHz.

```
 VREF ──┬──────────────────┐
        │                  │
   ┌────┴────┐   VDAC  ┌───┴────┐ VRING ┌────────┐  RO  ┌──────────┐  CAR  ┌─────┐ MOD ┌────────┐ TANK ── coil 1 uH ── VDD
   │ R-2R    ├────────►│ buffer ├──────►│ ring   ├─────►│ restorer ├───┬──►│ XOR ├────►│ driver ├──┬─ MIM 31 pF ─── VDD
   │ ladder  │         │ Miller │       │ 5 inv  │      └──────────┘   │   └──▲──┘     └────────┘
   └────▲────┘         └───▲────┘       └────────┘                     │      │ DATA
        │ CODE[7:0]        │ IBIAS                                     │
   ┌────┴──────────────────┴───────────────────────────────────────────▼──┐
   │ search logic: 8-bit SAR on carrier cycles per 40 us gate (CLK_REF)   │
   └──────────────────────────────────────────────────────────────────────┘
```

The ladder's 2R legs each end in a pair of NMOS switches (to VREF and to
VSS) sized for equal on-resistance, and the leg's poly is shortened by that
resistance, so leg and switch together are exactly 2R at every code. The
buffer's offset is a resistor ratio of VREF, so VRING = 0.72 + 0.68 code/256 V
tracks no sheet resistance.

## Results

Every figure below comes from the schematic (hand-written netlists with
estimated wire loads, no layout yet), simulated by
`signoff run signoff/siecar.toml` in `.ci/run` at commit fed4c95 (17.1 minutes
on 8 cores, the longest single simulation 4.5 minutes). The worst value is taken
over the five corners of `signoff/corners.toml` (linearity also over 20
mismatch seeds a corner). Calibration comes from the model with the search
logic. The first model (below) covers code to frequency only.

| Row | Limit | tt | Worst | At |
|---|---|---|---|---|
| Tuning, code 0 | at most 15 MHz | 8.17 MHz | 11.53 MHz | ff_hot |
| Tuning, code 255 | at least 35 MHz | 57.26 MHz | 42.26 MHz | ss_cold |
| Calibration (model and search) | within 1% | -0.26% | -0.34% | ff_cold |
| Settling, full-scale step | at most 2 us | 0.17 us | 0.23 us | ss_hot |
| Buffer phase margin | at least 45 deg | 75.2 deg | 74.8 deg | ss_cold |
| Pattern F0A6, bit errors | 0 | 0 | 0 | every corner |
| Coil current, steady amplitude | at least 4 mA | 9.82 mA | 5.40 mA | ss_cold |
| Linearity, DNL | at most 0.75 LSB | 0.35 LSB | 0.38 LSB | ff_cold, seed 7 |
| Supply current, modulating | at most 0.9 mA | 0.752 mA | | tt only |
| Main function, 127-bit PRBS from power-up | 0 errors | 0 | | tt only |
| Carrier at the searched code (transistors) | within 1% | -0.31% | +0.38% | ss_hot |
| Start-up to 1% of final frequency | at most 5 us | 1.08 us | 1.09 us | ss_hot |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | Icarus |
| Driver on-current (project row) | at least 1.15 mA | 1.38 mA | 1.19 mA | ss_cold |
| Restorer duty at the searched code (project row) | 45 to 55% | 50.0% | 48.2% | ff_hot |
| Voltage across a 1.8 V device in the driver (project row) | at most 1.98 V | 1.79 V | 1.979 V | ff_cold |

Stretch rows: the calibration error stays inside 0.5% at every corner, and
the steady coil current reaches 6 mA at tt and ff but not at ss (5.40 mA at
ss_cold). The model's agreement with the transistors and the search logic's
OpenROAD flow are not built yet; `signoff/pending` lists them with the rest
of the open items. At tt the typ bench picks code 175, and the whole circuit
then runs at 28.411 MHz with a worst normalised bit margin of 0.95.

## Calibration

The carrier command bench (`scripts/carrier.tcl`) first runs the loaded core
(core, restorer, XOR input and a flip-flop clock pin) at codes 0, 96, 192 and
255 and fits f(code) = p0 + p1 code + p2 code^2 by least squares. The search
logic then runs on that model in Icarus (`model/search.tcl`). The two codes
that bracket its pick are simulated on transistors, and a linear correction
d0 + d1 (code - k) makes the model exact at both before the search runs again.
Codes 64, 160 and 224 stay out of every fit for the model's agreement row.
Near 28.5 MHz one code moves the carrier by about 1.1%, so the search's half
step dominates the calibration error.

## Bit decisions

The coil current of each bit is correlated over the whole carrier cycles of
the bit's second half with the restorer's carrier, delayed by the
CAR-to-drain delay and the tank's phase. The delay is measured from a CAR
rising edge to the drain current turning on, in a known DATA = 0 bit, and the
tank's phase at the measured carrier frequency comes from a small-signal run
of the tank, the driver's drain and the pad at the same corner. A delay of
more than a quarter period means the drain follows the other carrier edge, so
every bit is then counted wrong. The planted fault `xnor_modulator` (an XNOR
in place of the XOR) checks that the pattern row catches it.

The coil current figure is the carrier-frequency amplitude, DC removed, over
the last five carrier cycles of each run of four or more equal bits, and the
smallest of them is reported.

## Set-up

On a fresh machine of this project's kind (ngspice, Icarus Verilog, tclsh
with tcllib and the SKY130 PDK under `$PDK_ROOT`), two commands do everything:

```
make typ      # the whole circuit at tt: block runs, model, search, 127-bit PRBS
make check    # tcltest, then signoff run on each configuration in signoff/
```

`make corners` runs every deck and the pattern bench at all five corners,
`make cal` the search on the model at each corner, and `make logic` the
search logic's Icarus benches. CI (`.ci/run`) installs what is missing and
calls `make check`.

The project needs the `signoff` command, which is installed on the machine
and not part of this repository. It runs every bench at every corner and
holds each figure to the specification. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which also lists every part of the specification not
built yet.

## Ports

| Port | Dir | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 / 1.8 / 1.98 V |
| VREF | in | ladder reference, 0.500 V |
| IBIAS | in | 10 uA sunk by the IP |
| CLK_REF | in | 1.000 MHz search reference |
| RST_N, START | in | search reset and start |
| TARGET[11:0] | in | gate count for the carrier, 1140 for 28.5 MHz |
| DATA | in | 2.85 Mb/s NRZ |
| TANK | out | driver drain, coil (1 uH, Q = 20) to VDD off chip |
| CODE[7:0], DONE, MISS | out | search result, ready flag, target outside the range |

## Files

| Folder | Contents |
|---|---|
| netlists/ | one hand-written subcircuit a block: siecar_dac, siecar_buf, siecar_ring, siecar_restorer, siecar_driver, siecar_tank, and the levels siecar_core and siecar_top |
| rtl/ | siecar_search.sv, the search logic |
| tb/ | the search logic's self-checking bench and reset test (Icarus) |
| model/ | the code-to-frequency model: fit (Tcl), carrier (SystemVerilog) and the search runner |
| benches/ | ngspice decks: tuning, settling, stability, dnl, startup, driver |
| scripts/ | the carrier command bench (pattern, typ, cal) and the logic runner |
| measure/ | measurements in Tcl: frequency from counted edges, settling, DNL, carrier amplitude, bit decisions |
| tests/ | tcltest files, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the configuration, the locked limits and corners, and the pending list |
| doc/ | design review table and design failures |
