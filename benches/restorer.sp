SIECAR restorer: carrier duty with the ring searched to 28.5 MHz at the corner
.include ../netlists/siecar_ring.sp
.include search_car.sp

.param vdd=1.8
.param vring={1.143 + 0.55 * (1.8 - vdd)}

* SUPPLY, BIAS AND ENABLE
* The restorer has a supply branch of its own so that its current is read
* apart from its loads.
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 0.2
Rdut supply dut_sense 0.2
Vdut dut_sense vdd_dut 0
Ibias vdd vbn 10u
Rshunt vdd vbn 100meg
XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ren vdd en 1k

* RING
* The kit resistor (about 100 ohm) stands for the buffer's output impedance.
Vring ring_src 0 PWL(0 0 1u {vring})
Vguess guess 0 {vring}
XRSRC ring_src vring sky130_fd_pr__res_generic_po w=2 l=4.15
Xring vring 0 ro ro_b siecar_ring
* The macro's wiring from the ring to the restorer, as extracted (the ring's
* RO and RO_B loads are sized with it)
CW_RO ro 0 11f
CW_RO_B ro_b 0 11f

* RESTORER AND ITS LOADS
Xdut vdd_dut 0 en vring vbn ro ro_b car siecar_restorer
Xmod car 0 0 0 vdd vdd mod sky130_fd_sc_hd__xor2_1
Xsearch car vdd 0 siecar_search_car
Cmod mod 0 2f

.control
set wr_singlescale
set wr_vecnames
save v(car) v(supply) i(vdut) v(guess)

* SEARCH
* Secant steps on VRING from a first guess until the carrier's counted
* rising edges give 28.5 MHz within 0.2%, on short runs with a coarse step.
* The guess follows the corner's supply, 1.143 V at 1.8 V and 0.55 V more
* per volt less (1.24 V needed at ss_cold, 1.10 V at ff_cold), which saves a
* step or two. Vguess only reads it back.
* The first step takes the frequency as proportional to VRING less 0.85 V.
* A ring that does not run reads 0 Hz and gets 0.2 V more. The post script
* fails a run that ends outside 0.5%.
set target = 28.5e6
tran 1n 2n
let start_volts = v(guess)[0]
set volts = "$&start_volts"
set tries = 0
set last_volts = 0
set last_hertz = 0
while $tries lt 6
  alterparam vring = $volts
  reset
  tran 0.5n 1.8u
  let level = 0.5 * v(supply)[length(v(supply)) - 1]
  let count = length(time)
  let before = v(car)[0, count - 2]
  let after = v(car)[1, count - 1]
  let start = time[0, count - 2]
  let stop = time[1, count - 1]
  let rising = (before lt level) and (after ge level) and (start ge 1.2u)
  let edges = mean(rising) * (count - 1)
  let crossing = start + (level - before) * (stop - start) / (after - before + 1e-12)
  let first = vecmin(crossing * rising + 1 - rising)
  let final = vecmax(crossing * rising)
  let hertz = 0
  if edges ge 3
    let hertz = (edges - 1) / (final - first)
  end
  let miss = hertz / $target - 1
  echo search run $tries at $volts V: $&hertz Hz
  if abs(miss) lt 0.002
    break
  end
  if (hertz eq 0) or (hertz eq $last_hertz)
    let next = $volts + 0.2
  else
    if $tries eq 0
      let next = 0.85 + ($volts - 0.85) * $target / hertz
    else
      let next = $volts + ($target - hertz) * ($volts - $last_volts) / (hertz - $last_hertz)
    end
  end
  let next = (next gt 1.8) * 1.8 + (next le 1.8) * next
  let next = (next lt 0.6) * 0.6 + (next ge 0.6) * next
  set last_volts = $volts
  set last_hertz = "$&hertz"
  set volts = "$&next"
  let tries = $tries + 1
  set tries = "$&tries"
end

* DUTY RUN
* Read from 1.4 us on. A 0.5 ns step limit reads the duty 0.05 points and the
* supply 0.4% higher than 0.2 ns at tt, in 28% less time.
alterparam vring = $volts
reset
tran 0.5n 2.6u
echo "vring_v = $volts"
let idd = i(vdut)
wrdata restorer.dat v(car) idd
.endc
.end
