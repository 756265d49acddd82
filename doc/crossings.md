# Crossing runs

The sign-off corners pair slow devices with high resistors and capacitors and
fast devices with low ones. The specification's ranges also allow the
crossings, so each block's shortest bench was run once at four more corners,
outside CI:

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_lowrc_cold | ss | 1.62 V | 0 C | low |
| ss_lowrc_hot | ss | 1.62 V | 70 C | low |
| ff_highrc_low_hot | ff | 1.62 V | 70 C | high |
| ff_highrc_high_cold | ff | 1.98 V | 0 C | high |

The corners are in `benches/crossings.toml`, which takes in the whole of
`signoff/siecar.toml`. The figures below come from

```
signoff sim -j 2 benches/crossings.toml tuning settling stability dnl startup driver driver_loop \
    --samples 0 --corner ss_lowrc_cold,ss_lowrc_hot,ff_highrc_low_hot,ff_highrc_high_cold
```

which `make crossings` runs. The core benches ran on commit 7e34035. The
driver and driver_loop benches ran afterwards, once the driver had its gate
link XRG, which the loop-gain bench opens and which carries no current. The core is the extracted drawn core; the restorer, the
XOR, the driver and the tank are schematics. Mismatch was not simulated
(`--samples 0`), so the DNL figures are nominal.

## Results

| Bench, figure | Limit | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_low_hot | ff_highrc_high_cold |
|---|---|---|---|---|---|
| tuning, code 0 (MHz) | 3 to 15 | 8.36 | 8.88 | 6.10 | 5.68 |
| tuning, code 255 (MHz) | at least 35 | 46.94 | 53.98 | 53.09 | 46.25 |
| settling, worst step (us) | at most 2 | 0.164 | 0.186 | 0.289 | 0.303 |
| stability, worst of codes 0, 128, 255 (deg) | at least 45 | 73.9 | 74.9 | 76.2 | 74.4 |
| dnl, nominal (LSB) | at most 0.75 | 0.188 | 0.179 | 0.137 | 0.146 |
| startup (us) | at most 5 | 1.044 | 1.077 | 1.128 | 1.074 |
| driver, on-current (mA) | at least 1.15 | 1.476 | 1.507 | 1.491 | 1.596 |
| driver, stress across a 1.8 V device (V) | at most 1.98 | 1.614 | 1.613 | 1.582 | 1.947 |
| driver, excursion beyond the rails (V) | at most 0.1 | 0.049 | 0.037 | 0.025 | 0.025 |
| driver, coil current at a fixed carrier (mA) | | 7.38 | 7.46 | 6.28 | 6.59 |
| driver_loop, phase margin (deg) | at least 45 | 66.5 | 68.5 | 78.8 | 89.3 |

Every block works at every crossing and every row holds there, so no case
was added as a row. The largest moves against the sign-off corners:

- With high resistors and capacitors, fast devices run the ring slower than at
  ff_hot: code 0 gives 5.68 MHz at ff_highrc_high_cold (9.62 MHz at ff_hot)
  and code 255 gives 46.25 MHz, still well above 35 MHz.
- With low resistors and capacitors, slow devices run the ring faster than at
  ss_cold: code 255 gives 46.94 to 53.98 MHz against 36.95 MHz at ss_cold,
  which stays the corner that binds tuning_high.
- The tank's capacitance moves with the cap corner, so the coil current read
  by the driver bench at a fixed 28.5 MHz drops to 6.28 mA at
  ff_highrc_low_hot, where the tank resonates lowest.
