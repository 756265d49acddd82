# Design failures

Each failure met while building the circuit and drawing the core, with its
cause and the fix.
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
- **Switched on-current 11% under its DC value (mended).** The driver's gate
  charge was drawn from the replica node, so vg sagged while switching (1.2095 V
  against 1.243 V idle at tt) and the on-current followed the process. The
  fingers were first raised from 43 to 50 to cover it. A native follower
  (nfet_03v3_nvt) now closes the replica's loop and drives vg from VDD, so vg
  sits at 1.109 V switching against 1.104 V idle, and the replica is four
  interdigitated fingers instead of one.
- **On-current window on the turn-on edge.** The driver bench reads the
  on-current from 5.96 ns after the carrier edge, and the old gate crossed
  0.6 V only at 6.28 ns at ss_cold, so 1.185 mA was partly the edge (1.324 mA
  later in the pulse). An lvt first inverter (XNA) turns the driver on at
  about 5.5 ns.
- **Duty lost to a slow turn-off.** Sizing XNB and XPG for 88 fingers slowed
  the turn-off to 7.3 ns at tt (62% duty, 821 uA in the driver). An lvt XPA
  (W=2, L=0.35) brings it to 5.0 ns and 718 uA.
- **XPA from VDD overstressed XNB.** Sourcing XPA from VDD balanced the duty
  but put xa 3.6 mV above VDD, 1.985 V across XNB at ff_hot. XPA stays on vg.
- **Large reservoir on the buffered vg.** 4 pF slowed vg's recovery after each
  edge and cut the on-current by 4% at tt. It is 1 pF.
- **Excursion read 0.88 V at power-up.** The bench's bias source lifts VBN while
  VDD still ramps from 0, so the first microsecond is masked.
- **84 fingers missed the coil stretch at ss_hot** (5.87 mA). 88 fingers give
  6.10 mA.

## Layout

Figures in this section are from scratch runs of single drawn blocks with
`signoff extract` and `signoff run --only drc,lvs`, or from Magic's
resistance extraction of the drawn core, as each line says.

- **Devices off their intended origin.** `magic::gencell` puts the lower-left
  corner of the device's box on the box point, not the device's origin. Every
  device is now made with `magic::gencell_makecell` and placed by its origin
  with `getcell CELL child 0 0`.
- **Resistor marker lost after Magic's DRC.** Running Magic's DRC before
  `gds write` switched the GDS output style, so the resistor marker layer was
  dropped and LVS saw res_generic_po. The core script writes the GDS before
  any check, and the checks are signoff's.
- **Tap strip outside its well.** The ladder's n-tap strip sat 0.18 um short of
  the n-well's enclosure at the row ends (diff/tap.10). The strip is inset
  0.3 um.
- **MIM top-plate via too near metal3.** The ring's via stack to the top plate
  sat 0.6 um from the capm edge against 1.34 um to other metal3 (capm.11). The
  stack moved out.
- **Gate stubs missed their pads.** With `botc 0` the generator shifts a MOS
  0.155 to 0.18 um down inside its box, so the buffer's gate stubs missed the
  contact by 0.015 um (met1.2). The stubs now start at W/2 + 0.06.
- **Bit nodes over 30 ohm.** The first ladder wiring read 28 to 38 ohm head to
  head on the bit nodes (resistance extraction of the ladder alone). Wider
  tracks, metal3 doubled on the node tracks and metal2 to metal4 on the long
  straps of the series units bring them to 25 to 29 ohm in the core.
- **Switch contacts read as wire.** Magic's resistance extraction puts each
  MOS terminal at one point of its contact column and sends the whole current
  along the column, which reads about 100 ohm inside a 5 um switch. The wire
  bench skips diffusion contacts on the legs (the switch node then reads
  4.7 ohm). The VSS bus has no such reading yet and stays on the pending list.
- **Probe labels dropped.** Top-cell labels named XBUF/fa8 never reached the
  GDS, so the stability deck found no fa8 net after extraction. The labels
  are now xbuf_fa8 and xbuf_fb, the names that signoff gives the schematic's
  xbuf.fa8 and xbuf.fb in the flattened core.
- **Tall offset resistor.** XROFF (404.3 um) would have made the buffer about
  410 um tall. It is drawn as three pieces in series (134.77, 134.77 and
  134.76 um), which LVS merges. Each extra piece adds a head to the model's
  resistance, so ROFF reads a little high. At tt, code 0 gives VRING =
  0.7169 V on the extracted core (stability bench, CI run on a06efc2) against
  0.7196 V on the schematic (dnl bench, scratch run), 2.7 mV or about one
  code, which also holds every other extraction effect.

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
- **Every bit read wrong at ff after the driver grew.** With 88 fingers the
  drain swings low at ff, so the drain pulse sags and then peaks at about
  twice its turn-on level. The drain delay, read at half the pulse's swing,
  found the late rise (11.98 ns at ff_cold against a quarter period of
  8.77 ns), and the pattern bench counted all 16 bits wrong at both ff
  corners. The turn-on is now read at a quarter of the swing (2.49 ns, no
  error, margin 0.79, from the same run's waveform), and the bits-sagging
  test holds a pulse of that shape.

- **Two cores side by side in the tuning and settling decks.** The same
  effect as above: at tt the two decks took 174 s and 246 s a corner in CI.
  Each is now one core stepped through its codes (tuning: code 0 to 5 us,
  then 255; settling: 255, then 0 at 3 us and 255 at 8.5 us). In a scratch
  run at tt of the first version (settling back to 255 at 6 us) the two took
  41 s together, with code 0 at 6.9603 MHz against 6.9607, code 255 at
  49.355 against 49.363 MHz, and the slower step at 0.258 us as before. That
  version held code 0 for only 3 us, which reads a settling time of at most
  about 1 us at ss_cold before the ten final cycles run out, so each code now
  holds for the 2 us limit and ten cycles at the 3 MHz floor.

## Model

Figures are from scratch runs of the model bench at tt on the extracted core.

- **A quadratic cannot follow the ring.** The first model fitted
  p0 + p1 code + p2 code^2 at codes 0, 96, 192 and 255 and missed the
  transistors by -5.2% at code 85 and +2.9% at code 171, against a 2% limit.
  The ring's frequency rises by 32 kHz a code near code 0 and by 320 kHz a
  code near 255, with most of the bend between codes 96 and 160, which no
  three-term polynomial through those four codes follows (a cubic in log f
  still missed code 85 by 2.8%). The map is now a monotone cubic through nine
  fit codes 32 apart, all taken in one stepped transient, which gives 0.18%,
  0.12% and 0.21% at the three agreement codes. The quadratic also turned
  down below code 25.
- **Model coil current 60% high.** With a plain switched current into the
  tank, the model gave 16.5 mA at tt against 10.1 mA in the block run,
  because at that swing the drain falls into triode for part of each
  on-phase. The drain now carries the lesser of ion and g_on times its
  voltage, with v_tank read across the coil, and the model gives 10.5 mA.
- **Stepped run ended short of its last window.** The dwell times were summed
  in floating point, so the last window ended 3e-21 s after the transient and
  was refused. The times are now rounded to six digits for both.
