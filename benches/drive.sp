SIECAR drive setting: coil current, on-current and supply at DRIVE 00 to 11
.include tank_pad.sp

* SUPPLY AND BIAS
Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vdd 0.1
Ibias vdd vbn 10u
Rshunt vdd vbn 100meg
XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CARRIER, DATA AND MODE INPUTS
Vcar carsrc 0 PULSE(0 {vdd} 1.2u 1n 1n {0.5/28.5e6-1n} {1/28.5e6})
Rcar carsrc car 1k
Vdata datasrc 0 0
Rdata datasrc data 1k
Ren vdd en 1k
Rhigh vdd high 1k
Rlow 0 low 1k

* ONE CHAIN A SETTING
* Each chain is the XOR, the driver on the tank and coil, and a second driver
* on the same MOD with its drain held at VDD for the on-current.
XMOD0 car data 0 0 vdd vdd mod0 sky130_fd_sc_hd__xor2_1
Vdrv0 vdd vdd0 0
XDUT0 vdd0 0 en low low vbn mod0 tank0 siecar_driver
XTANK0 vdd tank0 siecar_tank
Lcoil0 vdd coil0 1u
Rcoil0 coil0 tank0 8.95
XPAD0 tank0 0 siecar_tank_pad
XION0 vdd 0 en low low vbn mod0 drain0 siecar_driver
Rion0 vdd drain0 10

XMOD1 car data 0 0 vdd vdd mod1 sky130_fd_sc_hd__xor2_1
Vdrv1 vdd vdd1 0
XDUT1 vdd1 0 en low high vbn mod1 tank1 siecar_driver
XTANK1 vdd tank1 siecar_tank
Lcoil1 vdd coil1 1u
Rcoil1 coil1 tank1 8.95
XPAD1 tank1 0 siecar_tank_pad
XION1 vdd 0 en low high vbn mod1 drain1 siecar_driver
Rion1 vdd drain1 10

XMOD2 car data 0 0 vdd vdd mod2 sky130_fd_sc_hd__xor2_1
Vdrv2 vdd vdd2 0
XDUT2 vdd2 0 en high low vbn mod2 tank2 siecar_driver
XTANK2 vdd tank2 siecar_tank
Lcoil2 vdd coil2 1u
Rcoil2 coil2 tank2 8.95
XPAD2 tank2 0 siecar_tank_pad
XION2 vdd 0 en high low vbn mod2 drain2 siecar_driver
Rion2 vdd drain2 10

XMOD3 car data 0 0 vdd vdd mod3 sky130_fd_sc_hd__xor2_1
Vdrv3 vdd vdd3 0
XDUT3 vdd3 0 en high high vbn mod3 tank3 siecar_driver
XTANK3 vdd tank3 siecar_tank
Lcoil3 vdd coil3 1u
Rcoil3 coil3 tank3 8.95
XPAD3 tank3 0 siecar_tank_pad
XION3 vdd 0 en high high vbn mod3 drain3 siecar_driver
Rion3 vdd drain3 10

.tran 0.6n 3u
.control
save v(vdd) v(drain0) v(drain1) v(drain2) v(drain3) v(xion0.gate_a) v(xion1.gate_a) v(xion2.gate_a) v(xion3.gate_a) i(Lcoil0) i(Lcoil1) i(Lcoil2) i(Lcoil3) i(Vdrv0) i(Vdrv1) i(Vdrv2) i(Vdrv3)
run

* PER SETTING
* On-current in the middle 8 ns of the 25th on-pulse (2.04 us), as in the
* driver_ion bench. Coil amplitude over the last 0.4 us, 7 envelope time
* constants after the carrier starts. Supply (the driver's VDD pin and its
* drain through the coil) averaged over ten carrier periods.
let period = 1/28.5e6
let idd_to = 2.6u + 10*period
foreach k 0 1 2 3
  meas tran gate_up when v(xion{$k}.gate_a)=0.5 rise=25
  meas tran gate_down when v(xion{$k}.gate_a)=0.5 fall=25
  let open_at = 0.5*(gate_up + gate_down) - 4n
  let close_at = open_at + 8n
  let ion_drain = (v(vdd) - v(drain$k))*100
  meas tran ion_ma_$k avg ion_drain from=$&open_at to=$&close_at
  meas tran coil_max max i(Lcoil$k) from=2.6u to=3u
  meas tran coil_min min i(Lcoil$k) from=2.6u to=3u
  let coil_ma_$k = (coil_max - coil_min)*500
  let idd_total = (i(Vdrv$k) + i(Lcoil$k))*1e6
  meas tran idd_ua_$k avg idd_total from=2.6u to=$&idd_to
  unlet gate_up gate_down
end
echo "coil_ma_0 = $&coil_ma_0"
echo "coil_ma_1 = $&coil_ma_1"
echo "coil_ma_2 = $&coil_ma_2"
echo "coil_ma_3 = $&coil_ma_3"

* STEPS
let ion_step = ion_ma_1 - ion_ma_0
let coil_step = coil_ma_1 - coil_ma_0
let ion_rise = ion_ma_2 - ion_ma_1
let coil_rise = coil_ma_2 - coil_ma_1
if ion_rise < ion_step
  let ion_step = ion_rise
end
if coil_rise < coil_step
  let coil_step = coil_rise
end
let ion_rise = ion_ma_3 - ion_ma_2
let coil_rise = coil_ma_3 - coil_ma_2
if ion_rise < ion_step
  let ion_step = ion_rise
end
if coil_rise < coil_step
  let coil_step = coil_rise
end
let ion_step_pct = 100*ion_step/ion_ma_3
let coil_step_pct = 100*coil_step/coil_ma_3
let supply_ratio_pct = 100*idd_ua_0/idd_ua_3
echo "ion_step_pct = $&ion_step_pct"
echo "coil_step_pct = $&coil_step_pct"
echo "supply_ratio_pct = $&supply_ratio_pct"
.endc
.end
