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
