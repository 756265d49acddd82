# SIECAR

A stand-in README for the datasheet tests. Its opening paragraph, diagram and
ports section are copied into the datasheet, and its results table is written.

```
 VREF ── ladder ── buffer ── ring ── restorer ── XOR ── driver ── TANK
```

More about the design.

## Ports and operating conditions

SIECAR is specified from 1.62 to 1.98 V.

| Port | Dir | Use | Bench condition |
|---|---|---|---|
| TANK | out | driver drain | coil to VDD off chip |

## Results

Every figure below comes from a stand-in run.

| Row | Limit | tt | Worst | At | View |
|---|---|---|---|---|---|
| Tuning, code 0 | at most 15 MHz | 6.96 MHz | 9.62 MHz | ff_hot | extracted |
| Calibration | within 1% | +0.26% | -0.41% | ff_hot | model |

The tt column is the worst at tt.

## Set-up

| Folder | Contents |
|---|---|
| tests/ | tcltest files |
