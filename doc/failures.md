# Design failures

Each failure met while building the first circuit, with its cause and the fix.
Figures are from scratch runs of the block at the corner named.

## Ladder and buffer

- **Loop gain of the wrong sign.** The first Tian probe combined its two runs
  with the sign of the current-injection term inverted. The probe was
  re-derived and checked on a loop of known gain (285.7) before use.
- **Tail starved at ss.** With pfet_01v8 in the input pair (about 1.1 V of
  source-gate voltage), the tail source was left 43 mV at 1.62 V and the
  crossover fell to 1 MHz at ss_cold, code 255. The pair and its mirrors are
  now low-threshold devices with the bodies on the tail.
- **Gain error of -20 mV at code 0.** The OTA's systematic offset and low gain.
  L = 2 mirrors and a trimmed divider ratio bring it within 3 mV.
- **Simple mirror-load pair could not drive the pass device.** Its output
  cannot rise above about 0.95 V at a 0.25 V input common mode, while the pass
  gate needs up to 1.6 V at light load. Stage one is now a current-mirror OTA.
- **Reference-source DNL twice its budget (open).** The ladder's VREF current
  jumps by about 1.6 uA at the major carries, which through the bench's
  100 ohm gives 0.14 to 0.19 LSB against 0.08 budgeted. The DAC and buffer
  alone give 0.001 LSB. The total stays well inside 0.75 LSB, so this is left
  as a note for the drawn core.

## Ring and restorer

- **A CMOS ring cannot run on 0.72 V.** pfet_01v8 has a threshold of 0.89 to
  1.02 V at these corners, so a W = 5, L = 0.5 PMOS passes 13 nA at 0.72 V.
  Each stage now has a 200 kohm res_high_po pull-up beside its PMOS.
- **First ring far too fast.** With 100 kohm pull-ups and no load capacitor it
  ran at 62.7 and 194 MHz at tt (VRING 1.06 and 1.40 V). A 50 fF MIM load per
  stage and 200 kohm pull-ups fixed the scale.
- **Ring too slow at code 0.** A 500 kohm pull-up gave 2.4 MHz at 0.72 V at tt,
  under the 3 MHz floor. 200 kohm it is.
- **Duty 54% from an NMOS comparator.** Comparing RO against RO_B with an NMOS
  pair alone left every other edge 4 ns late, because alternate crossings sit
  at 0.13 V where the pair is off. A PMOS pair now works into the same node.
- **Duty 44 to 46% from the complementary comparator.** The ring rises slowly
  and falls fast, so RO is now sliced alone against a quarter of VRING.
- **CAR stuck at ss_hot, 0.72 V.** The pull-up held the ring's low level at
  0.33 V with nfet_01v8, above the quarter-VRING slice. The ring's NMOS are now
  nfet_01v8_lvt, which brings the low level to 55 mV.
- **Code 0 margin (open).** The ring stops near 0.66 to 0.68 V, so code 0 sits
  only 40 to 60 mV above it rather than the 0.15 V planned, and the restorer's
  duty at the lowest frequencies (6 to 11 MHz) is 60 to 85%.

## Driver

- **Gate overshoot on 1.8 V devices.** The XOR's output overshoots VDD on its
  edges (1.852 V at tt), which put more than 1.98 V across gates at ff. A
  40 kohm and 50 fF filter at the driver's input holds it to 1.979 V.
- **Bias copy off by half.** A W = 1, L = 2 copy of the W = 2 VBN diode gave
  4.2 to 4.9 uA, so the on-current spread 1.24 to 1.45 mA. The copy is now
  exact.
- **Switched on-current 11% under its DC value.** The driver's gate charge is
  drawn from the replica node, so the current while switching is 1.19 mA at tt
  against 1.34 mA at DC. With 43 fingers, set on the switched current at tt,
  the driver bench read 1.048 mA at ss_cold and 1.149 mA at ss_hot against
  1.15 mA. 50 fingers give 1.185 mA at ss_cold, at the cost of about 50 uA
  more supply current at tt (0.752 mA in all). The droop itself is still
  there and makes the on-current follow the process by about 10%.

## Benches and tools

- **Decks too slow for CI.** The tuning deck took 3.5 minutes at tt because the
  0.1 ns print step also capped the internal step. A 1 ns print step with
  trtol = 1 and KLU gives the same frequency within 0.01% (57.2498 against
  57.2546 MHz at code 255, tt) in 40% of the time.
- **Several cores in one command deck.** Putting the fit codes in one deck made
  every ring step at the edges of all of them. One core a run took the fit
  from 3 minutes to about 1.5 minutes at tt.
- **Command decks wrote to the project's root.** ngspice ran from the root, so
  wrdata's files missed the run folder. The runner now changes to the run
  folder first.
