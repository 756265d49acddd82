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
signoff sim benches/crossings.toml tuning settling stability dnl startup driver driver_loop modes drive \
    --samples 0 --corner ss_lowrc_cold,ss_lowrc_hot,ff_highrc_low_hot,ff_highrc_high_cold
```

which `make crossings` runs, on commit fdb10ce. Every block is its extracted
layout, the kit's XOR and flip-flop come from the kit's layout, and the
whole-circuit benches (startup, modes) simulate the extracted analog macro
with its wiring between the blocks. Mismatch was not simulated
(`--samples 0`), so the DNL figures are nominal. The run took 7.1 minutes on
five cores, 31.0 CPU-minutes.

## Results

| Bench, figure | Limit | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_low_hot | ff_highrc_high_cold |
|---|---|---|---|---|---|
| tuning, code 0 (MHz) | 3 to 15 | 9.26 | 9.85 | 6.95 | 6.48 |
| tuning, code 255 (MHz) | at least 35 | 50.59 | 58.38 | 58.90 | 51.14 |
| settling, worst step (us) | at most 2 | 0.146 | 0.170 | 0.240 | 0.303 |
| stability, worst of codes 0, 128, 255 (deg) | at least 45 | 65.3 | 65.2 | 67.3 | 65.4 |
| dnl, nominal (LSB) | at most 0.75 | 0.188 | 0.179 | 0.135 | 0.147 |
| startup (us) | at most 5 | 1.045 | 1.057 | 1.063 | 1.099 |
| driver, on-current (mA) | at least 1.15 | 1.364 | 1.402 | 1.554 | 1.666 |
| driver, stress across a 1.8 V device (V) | at most 1.98 | 1.620 | 1.619 | 1.619 | 1.979 |
| driver, excursion beyond the rails (V) | at most 0.1 | 0.064 | 0.047 | 0.017 | 0.030 |
| driver, coil current at a fixed carrier (mA) | | 7.40 | 7.59 | 5.59 | 5.82 |
| driver_loop, phase margin (deg) | at least 45 | 71.1 | 69.8 | 79.5 | 81.1 |
| drive, smallest on-current step (% of full) | at least 15 | 24.9 | 24.9 | 25.0 | 25.0 |
| drive, smallest coil current step (% of full) | at least 0 | 23.5 | 22.7 | 22.0 | 21.6 |
| drive, supply at 00 over 11 (%) | | 32.5 | 33.1 | 31.5 | 30.2 |
| modes, standby current (uA) | at most 1 | 0.0042 | 0.0069 | 0.0559 | 0.0075 |
| modes, worst wake of codes 0, 128, 255 (us) | at most 2 | 0.357 | 0.338 | 0.366 | 0.368 |
| modes, coil envelope after the wake at code 128 (us) | at most 3 | 0.329 | 0.427 | 0.501 | 0.266 |

Every block works at every crossing and every row holds there, so no case
was added as a row. The largest moves against the sign-off corners:

- With high resistors and capacitors, fast devices run the ring slower than at
  ff_hot: code 0 gives 6.48 MHz at ff_highrc_high_cold (10.79 MHz at ff_hot in
  the tuning deck) and code 255 gives 51.14 MHz, still well above 35 MHz.
- With low resistors and capacitors, slow devices run the ring faster than at
  ss_cold: code 255 gives 50.6 to 58.4 MHz against 40.81 MHz at ss_cold,
  which stays the corner that binds tuning_high.
- The tank's capacitance moves with the cap corner, so the coil current read
  by the driver bench at a fixed 28.5 MHz drops to 5.59 mA at
  ff_highrc_low_hot, where the tank resonates lowest.
- Standby current is highest at ff_highrc_low_hot (56 nA), where fast devices
  leak most at 70 C, and stays far under 1 uA. The stress figure at
  ff_highrc_high_cold is the 1.98 V supply itself.
