SIECAR design review
====================

The plan was read against the specification before any design work, and each
finding below was worked as a concrete case. The table keeps the failing case,
its severity, the fix, and the test or run that covers it. R1 to R8 come from
the first review of the plan; C1 to C3 from a second one. D1 to D8 come from a
third, which read and simulated the first circuit and read the plan for the
layout, the model and the logic flow. E1 to E4 come from a fourth review, of
the change that replaced the planned quadratic code-to-frequency map
(doc/model.md), moved the tuning and settling decks to one stepped core, and
set the model's other parameters; it read the change and the code and worked
its cases by arithmetic. The first two reviews and the fourth simulated
nothing; their runs came afterwards. Figures in the last column of R1 to C3 are from the schematic, in the
sign-off run on commit fed4c95. Those of D1 to E4 are from the CI run on commit d10c66d, on
the extracted core for core rows and on the schematic for the driver, unless
the line says otherwise. G1 to G5 come from a fifth review, which read the
whole built IP and checked each finding against CI runs or scratch runs. Their
figures are from the scratch runs named in the line, and the rows that cover
them are reported in the README's results, from the CI run named there. H1 to
H9 come from a sixth review, of the plan for the modes and the macro, which
read the built netlists, logic and CI figures and worked each case by hand.
Their figures are from the runs named in the line, and the rows that cover
them are in the README's results. P1 is a fault found in the built IP after
those reviews, with its figures from the runs that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 0 set VRING to 0.45 V, below the ring's threshold at ss_cold, so
       the ring ran subthreshold (about 20 kHz) and the 255 to 0 step could
       never settle, the tuning bench had no edges, and the search's start-up
       wait ran on a dead carrier.
     - blocks settling
     - VRING now spans 0.72 to 1.40 V (0.15 V above threshold at ss_cold),
       the restorer works from 3 MHz, and the search register resets to
       1000_0000.
     - settling bench (255 to 0 at ss_cold: 0.16 us), tuning bench (code 0
       counted at ss_cold 5.99 MHz and ff_hot 11.53 MHz), startup bench
       (1.05 us at ss_cold), frequency-dead test. The ring still stops near
       0.66 to 0.68 V, so code 0 has 40 to 60 mV of margin, not 0.15 V
       (doc/failures.md)
   * - R2
     - The buffer offset came from IBIAS times a poly resistor, so it followed
       the sheet resistance, and code 255 compressed at ss with 1.62 V.
     - risks tuning_high, linearity
     - The offset is a resistor ratio of VREF, so VRING = 0.72 + 0.68 code/256
       at every corner.
     - tuning_high at ss_hot (49.2 MHz), VRING 0.72 V at code 0 at every
       corner (dnl bench), linearity at every corner
   * - R3
     - 20 kohm units drew up to 25 uA from VREF (0.37 LSB through its 100 ohm),
       the VREF switch drifted against the VSS switch, and 100 um2 units left
       the DNL limit 3 sigma from the mean.
     - risks linearity
     - Units of 80 to 100 kohm and at least 200 um2, switch pairs matched in
       on-resistance, DNL budget 0.67 LSB.
     - dnl bench, 20 seeds at five corners (worst 0.38 LSB). The source term
       is 0.14 to 0.19 LSB, twice its budget (doc/failures.md)
   * - R4
     - Bit decisions used the resonant phase, so at ss (tank at 27.0 MHz,
       coil lagging 66 degrees more) bits 2, 6, 13 and 15 of F0A6 read wrong.
     - blocks pattern at ss
     - The reference is CAR delayed by the measured CAR-to-drain delay plus
       the tank's phase at the carrier from a small-signal run at that corner,
       decided on the second half of each bit.
     - bits-detuned and bits-f0a6 tests; pattern bench at ss_hot (tank phase
       -156 degrees, no error, margin 0.95) and ss_cold
   * - R5
     - At ss_hot the coil gain is 6.8 and a 40/60 duty cuts the fundamental,
       so a 0.90 mA on-current gave 3.7 mA in the coil.
     - blocks coil_current at ss
     - Driver on-current of at least 1.15 mA mirrored from IBIAS, restorer
       duty 50 +/- 5%, IBIAS shunt 100 Mohm.
     - coil_current at every corner (5.41 mA at ss_hot), driver bench
       (on-current 1.19 mA at ss_cold), restorer duty in the whole circuit
       (48.2 to 50.7%), power at tt (0.752 mA)
   * - R6
     - A chord between fit points 10% either side of the target lay 0.4% below
       the ring, so the transistor carrier reached 1.02%.
     - risks main_carrier
     - Wide fit, then a refit through the two codes that bracket the first
       pick. Codes 64, 160 and 224 stay out of every fit.
     - main_carrier (within 0.38%) and calibration (within 0.34%) rows,
       fit tests
   * - R7
     - The step down was budgeted on slew alone. The small-signal tail at a
       2 MHz crossover adds about 1.2 us.
     - risks settling
     - At code 0 the loop crosses over at 3 MHz or more with at least 60
       degrees, helped by the 20 uA minimum load.
     - settling (0.23 us worst) and stability (74.8 degrees worst, crossover
       4 to 6 MHz at code 0) rows
   * - R8
     - After the search ends at 255 the code above wraps to 0, and a tie could
       return code 0 with DONE set.
     - minor
     - The upper neighbour is skipped at 255, a gate never acknowledged counts
       as zero, and MISS rises outside the range.
     - search logic bench cases at, above and below both ends of the range
   * - C1
     - The delay from CAR to the drain current can absorb a swapped polarity:
       with an XNOR for the XOR, the measured delay grows by half a period,
       the reference turns by 180 degrees with the coil current, and every
       bit reads right.
     - blocks the polarity requirement
     - The delay is taken from a CAR rising edge to the drain current turning
       on in a known DATA = 0 bit. Past a quarter period every bit counts as
       an error.
     - bits-swapped test, planted fault xnor_modulator on the pattern row.
       The pattern bench at tt, on a copy with that fault applied, read a
       delay of 20.75 ns; its data decided without the quarter-period check
       gave all 16 bits right (worst margin 0.955), so the case held
   * - C2
     - The core is three leaf layouts joined by netlist nodes, so VDAC's route,
       the VRING and ground wires and the well spacing between VDD and VRING
       escape DRC, LVS and extraction.
     - risks every extracted core row
     - siecar_core is drawn as one cell that places the three blocks and
       draws VDAC with its shield, VREF, VRING and the supply rails.
     - signoff/siecar_core.toml (DRC, LVS, stability after extraction), every
       core row of signoff/siecar.toml on the extracted core
   * - C3
     - Taking the coil current's peak over the modulated pattern counts the
       beat after each phase flip (about 1.5 times steady) and the driver's
       DC, so a steady 2.7 mA reads above 4 mA.
     - risks coil_current
     - coil_peak_ma is the carrier-frequency amplitude, DC removed, over the
       last five carrier cycles of each run of four or more equal bits, and
       the smallest is reported.
     - amplitude and coil tests, pattern bench. At ss_hot the peak of the
       coil current over F0A6, read from the same run's waveform, was 8.73 mA
       against a steady amplitude of 5.41 mA, so the case held
   * - D1
     - The driver's 50 fingers copied one W = 1 um replica finger; at ss_cold
       with mismatch one seed in six read 1.099 mA against 1.15 mA, and the
       driver's gate charge was drawn from the replica node, so the switched
       on-current sagged 11% and followed the process.
     - blocks driver_on_current under mismatch
     - Four replica fingers, each its own instance, interdigitated with the
       driver. A native follower drives the gate level from VDD, so the
       level no longer sags (1.109 V switching against 1.104 V idle at tt,
       in a scratch run of the driver bench). The driver is 88 fingers of
       15 uA.
     - driver_on_current with 20 seeds at every corner (worst 1.237 mA at
       ss_cold, seed 17); the bias loop's phase margin (driver_loop_stability,
       67.3 degrees at ff_hot); coil_current (6.69 mA at ss_cold, so the 6 mA
       stretch holds at every corner); power (0.855 mA at tt)
   * - D2
     - A ring that stops at code 0 reads 0 MHz and meets tuning_low.
     - minor
     - Project row tuning_floor holds code 0 at 3 MHz or more.
     - tuning_floor at every corner (worst 5.19 MHz at ss_cold, extracted core)
   * - D3
     - device_stress at ff_cold passed on a sub-millivolt margin of a filtered
       node, and MOD (2.012 V) was not measured.
     - minor
     - The driver bench prints each 1.8 V node's excursion beyond its rails,
       MOD included, beside the across-device figure.
     - rail_excursion row, at most 0.1 V (worst 0.050 V at ss_cold);
       device_stress kept (1.978 V at ff_cold)
   * - D4
     - Once siecar_core is the drawn cell, benches that placed its children
       or included its schematic would fail or run on the schematic.
     - blocks every extracted core row
     - Every core bench places siecar_core (loop probe at xcore.xbuf.fa8 and
       xcore.xbuf.fb, labelled xbuf_fa8 and xbuf_fb in the top cell), and no
       level above the core includes its file.
     - every core row reported on the extracted netlist by signoff
   * - D5
     - Sign-off extracts capacitance only, so the DC sweep of the extracted
       core sees no wire resistance; 1.57 kohm in the MSB leg is one LSB.
     - risks linearity
     - Ladder wiring on metal 1 and above; each leg's and bit node's wiring and
       the VREF bus, from Magic's resistance extraction of the drawn core,
       held to 30 ohm.
     - ladder_wires row (worst 29.1 ohm, bit node n4); wire tests; the layout
       fault short_msb_leg, which DRC and LVS pass and linearity catches. The
       VSS bus has no reading of its metal alone and stays pending
       (vss_bus_wires)
   * - D6
     - A linear local correction applied at every code carries a slope error
       at the bracket across the range (3.5% at code 64).
     - blocks model_agreement
     - A correction exact at the bracket that tapers to zero over 16 codes
       (its end values only, after E4).
     - model_agreement at every corner (worst 0.55% at ff_hot); refit-tapered,
       refit-step and curve-taper tests
   * - D7
     - Fit and agreement codes all had D4 to D0 equal, so a swap of two low
       bits' switches moved no model figure; a schematic-only patch fails LVS.
     - blocks fault_model
     - Agreement at codes 85, 171 and 214; the model fault patches the
       schematic and the layout script alike.
     - planted fault swap_low_bits (schematic and layout's pin table), caught
       by model_agreement at every corner (7.4 to 10.9%); LVS of the patched core matches
   * - D8
     - The model bench, its fault, the layout fault and serial layout checks
       would take CI past 30 minutes.
     - risks the CI aim
     - Faults aim at short benches, layout checks run once, and an extracted
       typ run is timed first.
     - the layout fault moved from linearity (100 runs) to linearity_nominal
       (5 runs); tuning and settling step one core; the fit codes share one
       run. CI took 25.9 minutes on commit d10c66d (sign-off spec 1002 s, faults 523 s), and the extracted typ transient 6.8 minutes
   * - E1
     - The fit counted each code over 0.6 us, and the counter needs three
       edges, which only 5 MHz guarantees. Code 0 runs at 5.19 MHz at
       ss_cold, and at the 3 MHz floor every calibration would stop with a
       dead-carrier error.
     - risks every command row at ss
     - Codes 0 and 32 are counted over 1.4 us (four periods at 3 MHz).
     - fit at every corner (code 0 at ss_cold 5.19 MHz)
   * - E2
     - With code 0 held 3 us and code 255 1 us, the settling deck could read
       a settling time of at most about 1 us down and 0.7 us up, against a
       2 us limit, and a slow tail could read a false final frequency.
     - risks settling
     - Each code holds for the 2 us limit and ten cycles at the 3 MHz floor:
       0 at 3 us, 255 at 8.5 us, end at 11 us.
     - settling at every corner (worst 0.33 us at ss_cold); the model bench's step run uses
       the same times
   * - E3
     - The model bench's step run held code 0 for 2.5 us, so at ss_cold a
       settling time over about 0.57 us would crash the bench and with it
       model_agreement.
     - risks model_agreement
     - The step run uses the settling deck's times (E2).
     - model bench at every corner
   * - E4
     - The tapered correction carried d1, which holds the ladder's DNL
       between k and k+1, up to 4.5 times over to codes 7 to 8 away. By
       arithmetic, a 0.7 LSB step at k = 223 put code 214 2.35% low.
     - risks model_agreement
     - Only the end values leave the bracket: w d0 below k, w (d0 + d1)
       above k+1.
     - refit-step test; model_agreement (worst 0.55% at ff_hot)
   * - G1
     - The buffer's random offset (VRING sigma 13 to 14 mV) moved code 255
       at ss_cold from 35.2 to 42.5 MHz over 20 seeds, and the mean less
       three sigma read 32.6 MHz. No tuning row ran seeds.
     - risks tuning_high and tuning_floor in silicon
     - The input pair grew to 32/1 and its mirrors, tail and bias diode to
       16/2 (four times the area), and the ring's stage loads shrank from
       50 to 40 fF for margin at the top. Pair and mirrors alone gave 32.5 MHz
       (doc/failures.md).
     - tuning_high_seeds and tuning_high_3sigma (ss_cold, ss_hot),
       tuning_low_seeds (ff_hot), tuning_floor_seeds and settling_seeds
       (ss_cold), each over 20 seeds; stability at every corner. Scratch run
       at ss_cold on the extracted core: code 255 from 39.3 to 44.0 MHz, mean
       less three sigma 37.3 MHz; phase margin 53.8 degrees or more
   * - G2
     - TANK swings to about twice VDD, while every bench modelled its pad as
       1 pF to VSS. A pad diode to VDD or to a 3.3 V rail would clamp it.
     - risks coil_current and power at integration
     - The pad is the kit's analog pad without supply diodes, with a
       grounded-gate esd_nfet_g5v0d10v5 clamp and a pw2nd diode to VSS
       (benches/tank_pad.sp), placed on TANK in every bench that holds the
       tank. Its devices pass picoamperes up to 6 V and conduct from about
       -0.4 V.
     - tank_peak and tank_trough on the pattern bench, tank_peak_driver on
       the driver bench; pattern, coil and power rows with the pad in place
   * - G3
     - The ladder's series units carried a metal 2 to 4 strap over their
       whole length, the legs, termination and dummies none, so metal over
       res_high_po shifted the series units alone.
     - risks linearity, unseen by simulation
     - Every unit, dummies included, carries the same metal 2 to 4 strap,
       joined to its own top head (layout/siecar_core.tcl, dac_strap).
     - DRC and LVS of the core; linearity rows unchanged
   * - G4
     - Every whole-circuit row read "met on the schematic", because the
       restorer, driver, tank and the kit's XOR and flip-flop had no layout.
     - every whole-circuit row signed on a schematic
     - The restorer, driver and tank are drawn, each with a configuration of
       its own, and the kit cells are simulated from the kit's GDS. The
       README's View column follows sign-off's status word.
     - sign-off's table of signoff/siecar.toml; signoff/siecar_restorer.toml,
       siecar_driver.toml and siecar_tank.toml
   * - G5
     - The VSS bus was listed as not held while ladder_wires said it was.
     - minor
     - ladder_wires now says that it holds the legs, bit nodes and the VREF
       bus and prints the VSS bus. Reading the VSS bus metal without the
       switches' diffusion stays open.
     - ladder_wires; vss_bus_wires in signoff/pending with its attempts
   * - H1
     - At tt the search picks 184. EN falling in the second trial gate left
       CODE at 1100_0000, and a restart that kept it cleared bit 7 at the first
       gate and ended at 128 with DONE high, near 19 MHz.
     - blocks calibration after an interrupted search
     - EN is synchronised to CLK_REF. A search that EN interrupts goes to a
       standby state that reloads 1000_0000 and clears the trial bit, phase,
       MISS and DONE, then starts again from its wait; a finished search keeps
       CODE, DONE and MISS.
     - logic bench: EN dropped in the wait, in settling, in a gate, at the read
       strobe and after DONE, two MISS cases and a drop before START, each
       ending with the uninterrupted search's result and checking the first
       gate after the restart (29 cases, 0 failures); reset test with EN low
       and high
   * - H2
     - The driver's native follower conducts at zero gate-source voltage (54 uA
       for its size at tt), so pulling vd and vg to VSS leaves it on, and a
       floating vd drifts up on XPM's leakage.
     - blocks the standby rows
     - A PMOS switch (W = 20, L = 0.35) opens the follower's drain in standby,
       vd and vg are pulled to VSS, pg to VDD, and every node of the driver and
       the other blocks is held at a rail.
     - standby_current and standby_current_tt on the modes deck; the planted
       fault follower_switch_polarity (110.8 uA at tt in a scratch run)
   * - H3
     - At tt and ff the full setting is swing-limited, so the last coil step
       is under 5% of full against 15%.
     - a correct driver fails the drive-step row
     - The 15% step is held on each setting's on-current at every corner, the
       coil current rises with each setting at every corner and by 15% a step
       at the ss corners.
     - drive_ion_step, drive_coil_rise, drive_coil_step_ss and
       drive_supply_ratio on the drive deck
   * - H4
     - CI on 0844a83 took 234 CPU-minutes, 120.1 minutes on two cores.
     - CI cannot land on a 2-core machine
     - Decks simulate less: tuning and settling spend less time at code 255,
       driver_ion steps at 0.5 ns, the model's flip run lets its step grow,
       and the faults aim at short decks (the XNOR at an eight-bit BPSK deck,
       the bit swap at the nominal DNL sweep, the standby slip at the modes
       deck). Standby and the three wakes share one deck a corner.
     - CI time: the run on f0fdba2 took 39.3 minutes on 8 cores and 231.5
       CPU-minutes with the modes, drive, BPSK and restorer-seed benches
       added (255 before them), still over the 30-minute and 200 CPU-minute
       budgets. The run on b5ba0c8 took 55.7 minutes and 380.9 CPU-minutes on
       8 cores of a slower machine, with the typ bench's PRBS and flip runs
       side by side under a 45-minute time-out
   * - H5
     - A standby that shunts IBIAS to VSS keeps a bias source that stays on
       flowing at 10 uA.
     - the standby figure ten times too low
     - The bias source is off in standby (the README's port table says so),
       the modes deck switches it with EN, and its current into IBIAS counts
       in the standby rows with VDD and VREF.
     - standby_current and standby_current_tt
   * - H6
     - The standby switches add capacitance on out1 and VRING, with 53.8
       degrees of margin left at ff_cold.
     - risks stability
     - The switches are drawn into the core, and the Miller capacitor grew
       from 0.5 to 0.7 pF: 63.9 degrees at ff_cold on the extracted core
       (53.77 with the switches and the old capacitor).
     - stability row and signoff/siecar_core.toml on the redrawn core
   * - H7
     - The driver's schematic held one nf = 88 device, 7 to 12% from the
       drawn fingers, and comments claimed figures that no run showed.
     - minor
     - The schematic lists the 88 fingers in their four groups as drawn (a
       --schematic run of driver_ion reads 2.4 to 3% from the extracted
       driver), and the comments on XDRV, the replica, XP5 and the probe say
       what the runs show.
     - LVS of the driver; driver rows
   * - H9
     - The restorer's input pairs were W = 1, L = 0.5 halves and no duty row
       ran seeds. Its own bench over 20 other seeds read a sigma of 1.5 to
       1.7% of duty and 43.1% at ff_hot, and the whole circuit read 54.2% at
       ss_cold.
     - risks restorer_duty in silicon
     - A PMOS pair alone of W = 4, L = 0.5 halves on a 20 uA tail into an
       NMOS mirror at L = 1 (the NMOS pair and its mirror made the duty depend
       on the corner once drawn, doc/failures.md). The restorer bench searches
       VRING to the corner's own 28.5 MHz. Nominal duty 49.0 to 52.0% over the
       corners, sigma 0.75 to 0.95% over 20 seeds, 19.0 uA at tt.
     - restorer_duty_seeds (ss_cold and ff_cold, 20 seeds each),
       restorer_duty on the whole circuit, signoff/siecar_restorer.toml
   * - H8
     - results/sweeps, doc/crossings.md and the flow's 78 MHz comment come
       from the design before the carrier path was drawn.
     - minor
     - Both were rerun on the drawn blocks, with the extracted macro in the
       whole-circuit benches and the loaded core carrying the macro's
       wiring. make crossings (commit fdb10ce, now with the modes and drive
       decks) holds every row at the four crossings; make sweeps (commit
       1f94fe4) reads the model within 0.55% of the transistors at every
       grid code and corner, with no failed code. The SDC comment gives
       71.9 MHz, code 255 at ff_hot in the tuning deck on the macro's wiring.
     - make crossings (doc/crossings.md), make sweeps (results/sweeps)
   * - P1
     - A phase flip at every bit drew 0.922 mA at tt.
     - misses power
     - Counter clock gated after the search; driver fingers at L = 0.6.
     - power_flips, car_gated, the logic bench
