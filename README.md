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

The corners of `signoff/corners.toml` are tt (1.8 V, 27 C), ss_cold and
ss_hot (1.62 V, 0 and 70 C, resistors and capacitors high), and ff_cold and
ff_hot (1.98 V, 0 and 70 C, resistors and capacitors low).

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
  inverters sit under each leg, and every connection of the ladder's signal
  path is on metal 1 or above.
- The buffer's input pair (32/1) and mirrors (16/2) are interdigitated rows
  with dummies, the pass device is eight fingers, and the Miller capacitor
  and nulling resistor sit beside out1. The divider units stand side by side.
- The ring's five stages are identical columns in the folded order 3 4 2 5 1,
  so that every node has the same length of track. Its n-well is on VRING.
- VDAC crosses the gap to the buffer once, on metal 2, beside a grounded
  strip. VRING runs to the ring on a metal 3 strap 34 um wide, and the supply
  rails and the port stubs run under the blocks.

The ladder's wire resistance is read separately, by Magic's resistance
extraction (`scripts/wires.tcl`).

![siecar_restorer](doc/layout/siecar_restorer.png)

The restorer's two input pairs and their mirrors are rows of split devices
(a b b a) with a dummy at each end, the PMOS pair in its own n-well on its
tail. The threshold divider's four 150 um units stand side by side with a
dummy at each end and no metal over any unit.

![siecar_driver](doc/layout/siecar_driver.png)

The driver's 88 output fingers form one row in groups of 18, 17, 18, 17 and
18, with a replica finger between each pair of groups and a dummy at each
end, so the replica's centroid is the driver's. A p-tap guard ring on VSS
surrounds the row, and the thick-oxide marker covers the row and the native
follower. The VSS strap (3 um of metal 1) and the TANK strap (2 um of
metal 3) carry more than 3.5 times the 2.37 mA peak drain current at the
kit's 90 C limits. The bias mirror, follower, its capacitors and the gate
drive sit in a band above the row.

![siecar_tank](doc/layout/siecar_tank.png)

The tank is 24 MIM units of 24.9 um in one array of 6 by 4, top plates on
TANK through metal 5 straps and bottom plates on VDD through metal 4 straps,
fed from opposite ends so every unit sees the same strap resistance. Each
top-plate contact covers a fifth of its plate, because Magic's extraction
counts metal over a capm plate as coupling to the plate below.

## Results

Every figure below comes from `signoff run signoff/siecar.toml` and
`signoff run signoff/siecar_core.toml`, called by `.ci/run` in a fresh clone
of commit d10c66d with an empty HOME (25.9 minutes on 8 cores). The worst
value is taken over the five corners of `signoff/corners.toml`, and linearity
and the driver's on-current also over 20 mismatch seeds a corner. The View
column says what was simulated:

- extracted: the drawn core (ladder, buffer and ring) from its layout, with
  the extracted capacitance, and the restorer, XOR, driver and tank as
  schematics;
- schematic: hand-written netlists with estimated wire loads;
- model: the real-number model with the search logic;
- RTL and routed: the search logic in Icarus and after the OpenROAD flow;
- layout: read from the drawn core by Magic.

| Row | Limit | tt | Worst | At | View |
|---|---|---|---|---|---|
| Tuning, code 0 | at most 15 MHz | 6.96 MHz | 9.62 MHz | ff_hot | extracted |
| Tuning, code 255 | at least 35 MHz | 49.35 MHz | 36.96 MHz | ss_cold | extracted |
| Calibration (model and search) | within 1% | +0.26% | -0.41% | ff_hot | model |
| Settling, full-scale step | at most 2 us | 0.26 us | 0.33 us | ss_cold | extracted |
| Buffer phase margin, ring as load | at least 45 deg | 74.6 deg | 73.7 deg | ss_cold | extracted |
| Pattern F0A6, bit errors | 0 | 0 | 0 | every corner | extracted |
| Coil current, steady amplitude | at least 4 mA | 10.15 mA | 6.69 mA | ss_cold | extracted |
| Linearity, DNL | at most 0.75 LSB | 0.32 LSB | 0.35 LSB | ff_cold, seed 4 | extracted |
| Supply current, modulating | at most 0.9 mA | 0.855 mA | | tt only | extracted |
| Main function, 127-bit PRBS from power-up | 0 errors | 0 | | tt only | extracted |
| Carrier at the searched code | within 1% | +0.25% | -0.42% | ff_hot | extracted |
| Start-up to 1% of final frequency | at most 5 us | 1.10 us | 1.10 us | ss_cold | extracted |
| Model against transistors, codes 85, 171, 214 | at most 2% | 0.21% | 0.55% | ff_hot | model and extracted |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | Icarus | RTL |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 3.645 ns, 0.202 ns | | flow | routed |
| Detailed-route violations | 0 | 0 | | flow | routed |
| Tuning floor, code 0 (project row) | at least 3 MHz | 6.96 MHz | 5.19 MHz | ss_cold | extracted |
| Linearity without mismatch (project row) | at most 0.75 LSB | 0.16 LSB | 0.19 LSB | ff_cold | extracted |
| Driver on-current (project row) | at least 1.15 mA | 1.43 mA | 1.24 mA | ss_cold, seed 17 | schematic |
| Driver bias loop phase margin (project row) | at least 45 deg | 72.5 deg | 67.3 deg | ff_hot | schematic |
| Voltage across a 1.8 V device in the driver (project row) | at most 1.98 V | 1.787 V | 1.978 V | ff_cold | schematic |
| Excursion of a driver node or MOD beyond its rails (project row) | at most 0.1 V | 0.027 V | 0.050 V | ss_cold | schematic |
| Restorer duty at the searched code (project row) | 45 to 55% | 49.9% | 47.9% | ff_hot | extracted |
| Ladder wiring, worst leg, bit node or VREF bus (project row) | at most 30 ohm | 29.1 ohm | | bit node n4 | layout |

The tt column of linearity and the driver's on-current is the worst of the
20 seeds at tt. Stretch rows: the calibration error stays inside 0.5% at
every corner, and the steady coil current reaches 6 mA at every corner
(6.69 mA at ss_cold). At tt the search picks code 190, and the whole circuit
then runs at 28.568 MHz with a worst normalised bit margin of 0.97.
`signoff/siecar.toml` ends SIGNOFF PASS. One item of the project's own stays
open in `signoff/pending`, which CI prints at its end: the ladder's VSS bus,
whose resistance has no reading of its metal alone yet.

The model bench's other figures, at tt and at the corner where they differ
most from the transistors:

| Figure | tt, model / transistors | Worst |
|---|---|---|
| Settling time, full-scale step | 0.33 / 0.26 us | 0.39 / 0.24 us (ss_hot) |
| Steady coil amplitude (block run) | 10.55 / 10.05 mA | 7.04 / 6.25 mA (ss_cold) |

The model settles more slowly than the transistors because it takes one time
constant, the mean of the two steps', and its coil current is up to 13% high
at ss, where the block run's drain spends longer in its knee than the model's
straight-line knee allows. Neither figure has a limit.

On its own, `signoff/siecar_core.toml` ends SIGNOFF PASS: no DRC error in
either deck, an LVS match, 1.74 pF of extracted wiring, and a phase margin of
73.7 degrees (ss_cold) on the extracted core. The core is 128,800 um2, and the
routed search logic 5,982 um2 of cells.
The four planted faults are caught:

| Fault | Slip | Caught by |
|---|---|---|
| xnor_modulator | an XNOR for the modulator's XOR | pattern, 16 bit errors at every corner |
| short_msb_leg | the MSB leg drawn 7 um short (layout) | linearity_nominal, 1.13 to 1.20 LSB |
| swap_low_bits | the switch pairs of bits 3 and 4 swapped, in schematic and layout | model_agreement, 7.4 to 10.9% |
| tie_keeps_upper | the search's tie rule keeps the upper code | logic_bench, 1 failure |

Sign-off's spec check took 1002 s and its faults 523 s. The flow bench
took about 160 s, and the longest single simulation was typ's 49 us
whole-circuit transient, 6.8 minutes with the other benches running beside it.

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
own. Near 28.5 MHz one code moves the carrier by about 1.1%, so the search's
half step dominates the calibration error.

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
CLK_REF at 1 us and CAR at 10 ns (code 255 runs the carrier at up to 78 MHz
at ff_hot), the two clocks asynchronous because every crossing is
synchronised, the slow and fast Liberty corners, and a 5% derate. The flow
bench reads the setup and hold slack over both corners from an OpenSTA run on
the routed database, and the route violations from the router's report. The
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
| netlists/ | one hand-written subcircuit a block: siecar_dac, siecar_buf, siecar_ring, siecar_restorer, siecar_driver, siecar_tank, and the levels siecar_core and siecar_top |
| layout/ | the Magic scripts that draw each block (siecar_core, siecar_restorer, siecar_driver, siecar_tank) and draw.tcl, their shared helpers |
| rtl/ | siecar_search.sv, the search logic |
| tb/ | the search logic's self-checking bench and reset test (Icarus) |
| model/ | the real-number model (siecar_carrier, siecar_bpsk), its testbench, the map's fit and the Icarus runners of the model and the search |
| flow/ | the search logic's OpenROAD flow: config.mk, SDC, the flow script and its timing script |
| benches/ | ngspice decks: tuning, settling, stability, dnl, startup, driver, driver_ion, driver_loop, restorer, tank, and tank_pad.sp, the TANK pad's devices; crossings.toml and sweeps.toml, the configurations of the runs outside CI |
| scripts/ | the carrier command bench (pattern, typ, cal), the model bench, the sweeps, the ladder wire bench, the logic runner, the datasheet generator and the layout picture |
| measure/ | measurements in Tcl: frequency from counted edges, settling, step response, DNL, carrier amplitude, bit decisions, wire resistance |
| tests/ | tcltest files, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the configurations, the locked limits and corners, and the pending list |
| results/ | the tables of the last `make sweeps`, one a corner |
| doc/ | the datasheet (generated), the model, design review table, design failures, crossing runs and the layout pictures (doc/layout/) |
