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
tracks no sheet resistance. The driver's on-current is copied from IBIAS by a
replica of four fingers interdigitated with the driver's 88, and a native
follower supplies the driver's gate charge from VDD, so the gate level holds
while the driver switches.

## Ports and operating conditions

SIECAR is specified from 1.62 to 1.98 V and from 0 to 70 C. Every bench
feeds it as the table says, through the source impedance given.

| Port | Dir | Use | Bench condition |
|---|---|---|---|
| VDD, VSS | supply | 1.62 / 1.8 / 1.98 V | ramp from 0 in 1 us at power-up, 0.2 ohm |
| VREF | in | ladder reference | 0.500 V through 100 ohm, the same at every corner |
| IBIAS | in | bias current, sunk by the IP | 10 uA with a 100 Mohm shunt |
| CLK_REF | in | search reference | 1.000 MHz, VDD swing, 1 ns edges, 50 ohm |
| RST_N, START | in | search reset and start | logic levels, 1 ns edges |
| TARGET[11:0] | in | gate count for the carrier | 1140 for 28.5 MHz |
| DATA | in | data | 2.85 Mb/s NRZ, VDD swing, 1 ns edges, 50 ohm |
| TANK | out | driver drain | coil (1 uH, 8.95 ohm, Q = 20) to VDD off chip; pad with ESD devices to VSS only (benches/tank_pad.sp) |
| CODE[7:0], DONE, MISS | out | search result, ready flag, target outside the range | |
| EN | in | high runs, low is standby with the code kept | logic level, 1 ns edges, 50 ohm; low for at least 2 us, two CLK_REF cycles, so that the search sees it |
| DRIVE[1:0] | in | coil drive setting, 11 is full drive | static logic levels through 1 kohm; changed in standby or between packets |

IBIAS is switched off by the bias source while EN is low: the IP pulls VBN to
VSS in standby and never shunts the pin, so the benches turn their 10 uA
source off with EN.

The corners of `signoff/corners.toml` are tt (1.8 V, 27 C), ss_cold and
ss_hot (1.62 V, 0 and 70 C, resistors and capacitors high), and ff_cold and
ff_hot (1.98 V, 0 and 70 C, resistors and capacitors low).

## Modes

EN low puts the IP in standby. Every analog node is held at a rail, so only
leakage flows and nothing drifts on it:

- The ladder's switch drivers run from vdde, which EN's two inverters pull to
  VSS, and a pull-down on every switch gate opens both switches of every leg,
  so the ladder floats on VREF.
- The buffer pulls VBN and VRING to VSS and its tail bias and out1 to VDD,
  which turns off the pass device and stops the ring.
- The restorer's tails are off with VBN, and its inner nodes are held at the
  rails with CAR low, so MOD follows the static DATA.
- The driver holds every finger's gate at VSS, turns off its replica's mirror,
  pulls vd and vg to VSS and opens a PMOS switch in the native follower's
  drain, which conducts at zero gate-source voltage.
- The search keeps CODE, DONE and MISS once it has finished. A search that EN
  interrupts starts again from 1000_0000 when EN rises.

EN's rise brings the carrier back at the kept code, from VRING at 0 V, as at
power-up with the supply already up. DRIVE[1:0] enables one to four equal
groups of 22 output fingers (00 to 11). The replica sets the gate level at
every setting, and the gates of a disabled group stay at VSS.

## Layout

Every block is drawn by a short Magic script in `layout/` from the kit's
device generators, with the drawing helpers they share in
`layout/draw.tcl`. `make layout` writes build/layout/BLOCK.gds, and
`make picture` draws doc/layout/BLOCK.png from each GDS. Each block passes
KLayout's and Magic's DRC with no error and matches its schematic in LVS,
and sign-off extracts its capacitance, so every bench that places a block
simulates the extracted netlist. The kit's XOR and flip-flop are simulated
from the kit's own layout.

![siecar_core](doc/layout/siecar_core.png)

The core (ladder, buffer and ring) is one cell, siecar_core. From left to
right:

- The ladder is one column array of 27 res_high_po units (25 and a dummy at
  each end), each drawn straight at a 3 um pitch and each under the same
  metal 2 to 4 strap, joined to its own top head. The MSB leg sits either
  side of the centre unit and each lower leg one column further out, so every
  2R leg has its centroid on the array's centre. The switch pairs and their
  inverters sit under each leg, with the two standby pull-downs of each leg
  in a row above the tap rail, and every connection of the ladder's signal
  path is on metal 1 or above. EN's two inverters, which make enb and the
  drivers' switched supply vdde, sit left of the legs in a well of their own.
- The buffer's input pair (32/1) and mirrors (16/2) are interdigitated rows
  with dummies, the pass device is eight fingers, and the Miller capacitor
  (19 by 19 um) and nulling resistor sit beside out1. The standby switches
  take two rows of their own below the bias row. The divider units stand side
  by side.
- The ring's five stages are identical columns in the folded order 3 4 2 5 1,
  so that every node has the same length of track. Its n-well is on VRING.
- VDAC crosses the gap to the buffer once, on metal 2, beside a grounded
  strip. VRING runs to the ring on a metal 3 strap 34 um wide, and the supply
  rails and the port stubs run under the blocks.

The ladder's wire resistance is read separately, by Magic's resistance
extraction (`scripts/wires.tcl`).

![siecar_restorer](doc/layout/siecar_restorer.png)

The restorer's PMOS input pair and its NMOS mirror are rows of split
devices (a b b a) with a dummy at each end, the pair in its own n-well on its
tail, and the tail's four units stand either side of its bias diode. The
standby switches take small rows of their own. The threshold divider's four
150 um units stand side by side with a dummy at each end and no metal over
any unit.

![siecar_driver](doc/layout/siecar_driver.png)

The driver's 88 output fingers form one row of four groups of 22: group a
split into 11 at each end, then b, c and d, with a replica finger either
side of c and a dummy at each end, so the row is mirror-symmetric and the
replica's centroid is the driver's. Group a runs whenever EN is high, c with
DRIVE0, and b and d with DRIVE1. A p-tap guard ring on VSS
surrounds the row, and the thick-oxide marker covers the row and the native
follower. The VSS strap (3 um of metal 1) and the TANK strap (2 um of
metal 3) carry more than 3.5 times the 2.37 mA peak drain current at the
kit's 90 C limits. The bias mirror (XPM between the halves of its diode),
follower, its drain switch, the gate drive of each group, the decode and the
standby switches sit in rows above the array, with the capacitors above
them.

![siecar_tank](doc/layout/siecar_tank.png)

The tank is 24 MIM units of 24.9 um in one array of 6 by 4, top plates on
TANK through metal 5 straps and bottom plates on VDD through metal 4 straps,
fed from opposite ends so every unit sees the same strap resistance. Each
top-plate contact covers a fifth of its plate, because Magic's extraction
counts metal over a capm plate as coupling to the plate below.

## Results

Every figure below comes from `.ci/run` in a fresh clone of commit f0fdba2
with an empty HOME, which ran `signoff run` on every configuration in
`signoff/` (39.3 minutes on 8 cores, 231.5 CPU-minutes of user time). The
table and the datasheet were written from that run's outputs by
`make datasheet` at commit 0d14a9d, which adds only the layout pictures and
a view name in the datasheet generator. The worst value is taken over the five
corners of `signoff/corners.toml`, and where a row has samples, over 20
fixed mismatch seeds a corner. The View column follows sign-off's own status
for each row:

- extracted: every drawn block (core, restorer, driver, tank) from its
  layout with the extracted capacitance, and the kit's XOR and flip-flop from
  the kit's layout;
- model: the real-number model with the search logic;
- RTL and routed: the search logic in Icarus and after the OpenROAD flow;
- layout: read from the drawn core by Magic's resistance extraction.

<!-- Table generated by scripts/datasheet.tcl (make datasheet) from the sign-off run named above. Do not edit it by hand. -->
| Row | Limit | tt | Worst | At | View |
|---|---|---|---|---|---|
| Tuning: restorer output at the lowest code | at most 15 MHz | 7.703 MHz | 10.68 MHz | ff_hot | extracted |
| Tuning: restorer output at the highest code | at least 35 MHz | 53.18 MHz | 39.96 MHz | ss_cold | extracted |
| Calibration: carrier error from 28.5 MHz after the search (model with the search logic) | at least -1%, at most 1% | -0.1565% | 0.4856% | ss_cold | model |
| Calibration, stretch: carrier error after the search | at least -0.5%, at most 0.5% | -0.1565% | 0.4856% | ss_cold | model |
| Settling: full-scale code step, either way, to within 1% of final frequency | at most 2 us | 0.1884 us | 0.2718 us | ss_hot | extracted |
| Buffer stability: phase margin with the ring as its load, worst over codes | at least 45 deg | 65.38 deg | 63.9 deg | ff_cold | extracted |
| Pattern: 16 bits at 2.85 Mb/s, whole circuit at the code that the model's search picks | at most 0 bits | 0 bits | 0 bits | tt | extracted |
| Coil current: steady-state peak inductor current | at least 4 mA | 10 mA | 5.155 mA | ss_cold | extracted |
| Coil current, stretch: steady-state peak inductor current | at least 6 mA | 10 mA | 5.155 mA (missed) | ss_cold | extracted |
| Linearity: DAC-and-buffer DNL, untrimmed, all 256 codes | at most 0.75 LSB | 0.2757 LSB | 0.3132 LSB | ff_cold sample 20 | extracted |
| Power: VDD, ladder reference and bias currents together, 28.5 MHz, modulating | at most 0.9 mA | 0.8264 mA | 0.8264 mA | tt | extracted |
| Main function, typical: power-up, searched code, 127-bit PRBS at 2.85 Mb/s, zero errors | at most 0 bits | 0 bits | 0 bits | tt | extracted |
| Main function, every corner: transistor carrier at the searched code, error from 28.5 MHz | at least -1%, at most 1% | -0.265% | 0.4424% | ff_hot | extracted |
| Start-up: supply ramp to restorer output within 1% of its final frequency (half the search's wait) | at most 5 us | 1.038 us | 1.084 us | ss_hot | extracted |
| Model against transistors: worst frequency error at three codes not used to fit it | at most 2% | 0.2143% | 0.5574% | ff_hot | model and extracted |
| Logic: self-checking bench of the search around the model | at most 0 | 0 | 0 | tt | RTL |
| Logic: outputs after reset that are unknown (Icarus) | at most 0 | 0 | 0 | tt | RTL |
| Logic flow: worst setup slack over the slow and fast corners | at least 0 ns | 3.258 ns | 3.258 ns | tt | routed |
| Logic flow: worst hold slack over the slow and fast corners | at least 0 ns | 0.2044 ns | 0.2044 ns | tt | routed |
| Logic flow: detailed-route violations | at most 0 | 0 | 0 | tt | routed |
| Driver on-current with the drain held at VDD, mid-pulse, mirrored from IBIAS (coil current at ss_hot rests on it) (project row) | at least 1.15 mA | 1.431 mA | 1.25 mA | ss_cold sample 6 | extracted |
| Largest voltage across two terminals of a 1.8 V device in the driver (project row) | at most 1.98 V | 1.799 V | 1.98 V | ff_cold | extracted |
| Driver bias loop (follower around the replica): phase margin, worst of the driver off and on (project row) | at least 45 deg | 75.16 deg | 72.33 deg | ff_hot | extracted |
| Largest excursion of a 1.8 V node of the driver, or of MOD, above VDD or below VSS (project row) | at most 0.1 V | 0.04308 V | 0.05629 V | ff_cold | extracted |
| Restorer duty at the searched code, whole circuit (the coil current at ss rests on it) (project row) | at least 45%, at most 55% | 50.54% | 47.68% | ss_cold | extracted |
| Highest TANK voltage over the pattern, with the pad's clamp in place: the 5 V oxide of the driver and clamp, far below the clamp's trigger (project row) | at most 5.5 V | 3.601 V | 3.894 V | ff_cold | extracted |
| Highest TANK voltage in the driver bench's steady carrier, with the pad in place (project row) | at most 5.5 V | 3.564 V | 3.685 V | ff_cold | extracted |
| Lowest TANK voltage over the pattern, above the pad's VSS diode onset (about -0.4 V) (project row) | at least -0.3 V | 0.02228 V | 0.02228 V | tt | extracted |
| Code 0 keeps the ring running, so a dead ring cannot meet tuning_low by reading 0 MHz (project row) | at least 3 MHz | 7.703 MHz | 5.733 MHz | ss_cold | extracted |
| Highest code over fixed-seed mismatch: every seed holds 35 MHz (project row) | at least 35 MHz |  | 37.25 MHz | ss_cold sample 18 | extracted |
| Highest code over fixed-seed mismatch: mean less three sigma at 35 MHz or more (project row) | at least 35 MHz |  | 35.6 MHz | ss_cold, 3sigma of 20 samples | extracted |
| Lowest code over fixed-seed mismatch: every seed at 15 MHz or less (project row) | at most 15 MHz |  | 11.13 MHz | ff_hot sample 16 | extracted |
| Lowest code over fixed-seed mismatch: every seed keeps the ring at 3 MHz or more (project row) | at least 3 MHz |  | 5.55 MHz | ss_cold sample 18 | extracted |
| Full-scale code step either way over fixed-seed mismatch: every seed settles to 1% within 2 us (project row) | at most 2 us |  | 0.3394 us | ss_cold sample 18 | extracted |
| DNL without mismatch at every corner: the ladder's drawn ratios and the buffer, with no seed to hide behind (project row) | at most 0.75 LSB | 0.1596 LSB | 0.1915 LSB | ff_cold | extracted |
| Ladder wiring: worst resistance of a leg's or bit node's wiring, and of the VREF bus from the pin to each switch (0.02 LSB at the MSB); the VSS bus is printed, not held (project row) | at most 30 ohm | 29.1 ohm | 29.1 ohm | tt | layout |
| Logic flow: leakage current of the routed search logic at tt and 1.8 V (OpenSTA report_power); the fast figure is printed, not held (project row) | at most 10 nA | 1.862 nA | 1.862 nA | tt | routed |
| Drive setting: smallest rise of the on-current (drain held at VDD, mid-pulse) from one setting to the next, as a share of DRIVE 11's (project row) | at least 15% | 25% | 24.93% | ss_hot | extracted |
| Drive setting: smallest rise of the steady coil peak from one setting to the next, as a share of DRIVE 11's, so the coil current never falls with the setting (project row) | at least 0% | 8.853% | 8.853% | tt | extracted |
| Drive setting at the slow corners: every step between settings raises the steady coil peak by 15% of DRIVE 11's or more (project row) | at least 15% |  | 22.37% | ss_cold | extracted |
| Driver supply at DRIVE 00 (its VDD pin and its drain through the coil) as a share of that at DRIVE 11 (project row) | at most 40% | 39.24% | 39.24% | tt | extracted |
| Standby: VDD, ladder reference and bias currents together over the last microsecond of 10 us with EN low, whole analog path (project row) | at most 1 uA | 0.005678 uA | 0.09272 uA | ff_hot | extracted |
| Standby at typical: VDD, ladder reference and bias currents together, 10 us after EN falls (project row) | at most 0.1 uA | 0.005678 uA | 0.005678 uA | tt | extracted |
| Wake: EN's rise to the restorer output within 1% of its final frequency, worst of codes 0, 128 and 255, VRING starting from 0 V (project row) | at most 2 us | 0.3382 us | 0.4219 us | ss_cold | extracted |
| Wake: EN's rise to the coil current's envelope within 10% of its steady peak, code 128, DRIVE 11 (project row) | at most 3 us | 0.5759 us | 0.5759 us | tt | extracted |
| Modulator, drawn driver, tank and coil alone: eight bits at 2.85 Mb/s from a 28.5 MHz carrier, decided as the pattern row decides them (project row) | at most 0 bits | 0 bits | 0 bits | tt | extracted |
| Restorer duty over fixed-seed mismatch, ring searched to 28.5 MHz at the corner, carrier loaded by the XOR and a clock pin: every seed within 45 to 55% (project row) | at least 45%, at most 55% |  | 53.29% | ff_cold sample 6 | extracted |
<!-- End of the table generated by scripts/datasheet.tcl -->

The tt column of linearity and the driver's on-current is the worst of the
20 seeds at tt, and rows held only at their binding corners leave it empty.
Stretch rows: the calibration error stays inside 0.5% at every corner
(0.486% at ss_cold), but the steady coil current reaches only 5.15 mA at
ss_cold against the 6 mA stretch, because the drawn driver's current was
trimmed back to keep the supply current under 0.9 mA (doc/failures.md). At
tt the search picks code 183, and the whole circuit then runs at 28.424 MHz
with a worst normalised bit margin of 0.96 and 0.826 mA of supply current
(74 uA under the limit). TANK swings from 0.02 V (tt) to 3.89 V (ff_cold)
with the pad of `benches/tank_pad.sp` in place. `signoff/siecar.toml` ends
SIGNOFF PASS. One item of the project's own stays open in `signoff/pending`,
which CI prints at its end: the ladder's VSS bus, whose resistance has no
reading of its metal alone yet (the wire bench prints 96.7 ohm with the
switches' contact columns).

In standby the whole analog path draws 5.7 nA at tt and 93 nA at ff_hot
(VDD, VREF and IBIAS together, the last microsecond of 10 us). EN's rise
brings the carrier within 1% of its final frequency in 0.42 us at worst
(code 128 at ss_cold) and the coil envelope within 10% in 0.58 us (tt). The
search logic leaks 1.9 nA at tt from the kit's Liberty, and 3.9 uA at its
ff 100 C corner at 1.95 V, which the flow bench prints and no row holds. At
tt the drive settings give these figures on the drive deck:

| DRIVE | On-current, drain at VDD | Coil peak | Driver supply |
|---|---|---|---|
| 00 | 0.377 mA | 3.93 mA | 214 uA |
| 01 | 0.764 mA | 6.98 mA | 354 uA |
| 10 | 1.155 mA | 9.00 mA | 466 uA |
| 11 | 1.551 mA | 9.87 mA | 546 uA |

The model bench's other figures, at tt and at the corner where they differ
most from the transistors:

| Figure | tt, model / transistors | Worst |
|---|---|---|
| Settling time, full-scale step | 0.226 / 0.188 us | 0.182 / 0.116 us (ff_hot) |
| Steady coil amplitude (block run) | 10.35 / 9.83 mA | 5.14 / 4.67 mA (ss_cold) |

The model's settling takes one time constant, the mean of the two steps',
so it misses the transistors' by up to 0.07 us, and its coil current is up
to 10% high at ss, where the block run's drain spends longer in its knee than
the model's straight-line knee allows. Neither figure has a limit.

Each drawn block ends SIGNOFF PASS in its own configuration, with no DRC
error in either deck and an LVS match:

| Block | Row on the block alone | tt | Worst | Area |
|---|---|---|---|---|
| siecar_core | buffer phase margin, ring as load | 65.4 deg | 63.9 deg (ff_cold) | 129,380 um2 |
| siecar_restorer | duty, ring searched to 28.5 MHz at the corner | 51.5% | 52.0% (ff_cold) | 7,588 um2 |
| siecar_driver | on-current, drain at VDD | 1.542 mA | 1.357 mA (ss_cold) | 9,112 um2 |
| siecar_tank | resonance with the coil and pad | 28.30 MHz | 26.77 MHz (ss_cold) | 24,466 um2 |

The routed search logic is 6,242 um2 of cells. The five planted faults are
caught:

| Fault | Slip | Caught by |
|---|---|---|
| xnor_modulator | an XNOR for the modulator's XOR | bpsk_bits, 8 bit errors at every corner |
| short_msb_leg | the MSB leg drawn 7 um short (layout) | linearity_nominal, 1.13 to 1.20 LSB |
| swap_low_bits | the switch pairs of bits 3 and 4 swapped, in schematic and layout | linearity_nominal, 15.9 to 16.0 LSB |
| tie_keeps_upper | the search's tie rule keeps the upper code | logic_bench, 1 failure |
| follower_switch_polarity | the follower's drain switch on EN, not its inverse, in schematic and layout | standby_current, 61 to 178 uA |

Sign-off's spec check took 1608 s and its faults 662 s. The longest single
simulation was typ's 49 us whole-circuit transient, 16 CPU-minutes with the
other benches running beside it.

## Model and calibration

The real-number model (doc/model.md) is SystemVerilog run by Icarus. Its map
from code to frequency is a monotone cubic through the transistor
frequencies at nine fit codes (0, 32, ..., 224, 255), taken in one stepped
transient of the loaded core (core, restorer, XOR input and a flip-flop clock
pin), plus a correction that is exact at the two codes that bracket the
search's first pick and tapers to zero 16 codes away. The carrier settles
after a code step as a slewed part and a first-order lag, and the coil current
follows a second-order tank driven by the switched on-current, with the
drain's knee. Every parameter comes from block runs at the same corner in the
same bench.

The carrier command bench (`scripts/carrier.tcl`) runs the search logic on
that map in Icarus (`model/search.tcl`) for the cal, pattern and typ benches.
The model bench (`scripts/model.tcl`) compares the map with the transistors
at codes 85, 171 and 214, which no fit uses and which mix the low bits, and
prints the model's settling time and coil amplitude beside the transistors'
own. Near 28.5 MHz the search's half step of one code dominates the
calibration error.

## Bit decisions

The coil current of each bit is correlated over the whole carrier cycles of
the bit's second half with the restorer's carrier, delayed by the
CAR-to-drain delay and the tank's phase. The delay is measured from a CAR
rising edge to the drain current turning on (where it first passes a quarter
of its swing, because at ff the pulse sags and then peaks at about twice its
turn-on level), in a known DATA = 0 bit, and the
tank's phase at the measured carrier frequency comes from a small-signal run
of the tank, the driver's drain and the pad at the same corner. A delay of
more than a quarter period means the drain follows the other carrier edge, so
every bit is then counted wrong. The planted fault `xnor_modulator` (an XNOR
in place of the XOR) checks that the pattern row catches it.

The coil current figure is the carrier-frequency amplitude, DC removed, over
the last five carrier cycles of each run of four or more equal bits, and the
smallest of them is reported.

## Search logic flow

`flow/run.tcl` (`make flow`) takes siecar_search through the stock
OpenROAD flow on sky130hd with `flow/config.mk` and `flow/siecar_search.sdc`:
CLK_REF at 1 us and CAR at 10 ns (code 255 runs the carrier at up to 71 MHz
at ff_hot in the CI run), the two clocks asynchronous because every crossing is
synchronised, the slow and fast Liberty corners, and a 5% derate. The flow
bench reads the setup and hold slack over both corners from an OpenSTA run on
the routed database, the route violations from the router's report, and the
routed logic's leakage from OpenSTA's power report at the kit's tt and ff
100 C Liberty corners. The
flow's own LVS is not used.

## Datasheet

`make datasheet` writes doc/datasheet.md and its plots (doc/datasheet/) from
the last sign-off run of every configuration, which it runs first when the
tree has none, and rewrites the README's results table from the same run. `scripts/datasheet.tcl` generates them with gnuplot, and each
table and plot names the run and commit that made it.

## Set-up

On a fresh machine of this project's kind (ngspice, Icarus Verilog, Magic,
KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`,
tclsh with tcllib and the SKY130 PDK under `$PDK_ROOT`), two commands do
everything:

```
make typ      # the whole circuit at tt: block runs, model, search, 127-bit PRBS
make check    # tcltest, every block's layout, then signoff run on each configuration in signoff/
```

`make layout` draws every block, `make picture` draws doc/layout/ from them,
`make corners` runs every deck and the pattern bench at all five corners,
`make model` the model bench and `make cal` the search on the model at each
corner, `make sweeps` the long code sweeps (results/sweeps), `make logic` the
search logic's Icarus benches, `make flow` its OpenROAD flow, `make datasheet`
the datasheet, and `make crossings` the block benches at the crossings of the
specification's ranges (doc/crossings.md). CI (`.ci/run`) installs what is
missing and calls `make check`.

The project needs the `signoff` command, which is installed on the machine
and not part of this repository. It runs every bench at every corner and
holds each figure to the specification. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which also lists every part of the specification not
built yet. `signoff/siecar.toml` holds every row of the specification, and
each drawn block has a configuration of its own with DRC, LVS and one row on
that block after extraction: `signoff/siecar_core.toml` (the buffer's phase
margin), `signoff/siecar_restorer.toml` (the restorer's duty),
`signoff/siecar_driver.toml` (the driver's on-current) and
`signoff/siecar_tank.toml` (the tank's resonance with the coil and pad).

## Files

| Folder | Contents |
|---|---|
| netlists/ | one hand-written subcircuit a block: siecar_dac, siecar_buf, siecar_ring, siecar_restorer, siecar_driver, siecar_tank, and the levels siecar_core, siecar_modulator (the kit XOR) and siecar_top |
| layout/ | the Magic scripts that draw each block (siecar_core, siecar_restorer, siecar_driver, siecar_tank) and draw.tcl, their shared helpers |
| rtl/ | siecar_search.sv, the search logic |
| tb/ | the search logic's self-checking bench and reset test (Icarus) |
| model/ | the real-number model (siecar_carrier, siecar_bpsk), its testbench, the map's fit and the Icarus runners of the model and the search |
| flow/ | the search logic's OpenROAD flow: config.mk, SDC, the flow script and its timing script |
| benches/ | ngspice decks: tuning, settling, stability, dnl, startup, modes (standby and wake), bpsk (modulator, driver and tank alone), drive (the DRIVE settings), driver, driver_ion, driver_loop, restorer, tank, and tank_pad.sp, the TANK pad's devices; crossings.toml and sweeps.toml, the configurations of the runs outside CI |
| scripts/ | the carrier command bench (pattern, typ, cal), the model bench, the sweeps, the ladder wire bench, the logic runner, the datasheet generator and the layout picture |
| measure/ | measurements in Tcl: frequency from counted edges, settling, wake and coil envelope, step response, DNL, carrier amplitude, bit decisions, wire resistance |
| tests/ | tcltest files, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the configurations, the locked limits and corners, and the pending list |
| results/ | the tables of the last `make sweeps`, one a corner |
| doc/ | the datasheet (generated), the model, design review table, design failures, crossing runs and the layout pictures (doc/layout/) |
