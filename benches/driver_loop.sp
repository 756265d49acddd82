SIECAR driver bias loop: loop gain of the follower around the replica, driver off and on
.include tank_pad.sp
* The loop runs from the replica's drain vd through XRG to the follower's gate
* vdg, then through vg back to the replica's gates. XRG carries no current, so a
* voltage in series with it equals a current of V/R across it. Run 1 drives
* 1 A across XRG (voltage injection), run 2 drives 1 A into vd (current
* injection); R comes from a replica of XRG at the same corner.
*   Tv = -v(vd)/(v(vd)+R), Ti = (1-ix)/ix with ix = (v(vd)-v(vdg))/R, T = (Tv*Ti-1)/(Tv+Ti+2)

.param vdd=1.8 level=0 ka=1 kb=0

* SUPPLY AND BIAS
Vsup vdd 0 dc {vdd}
Ibias vdd vbn 10u
Rshunt vdd vbn 100meg
XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MODULATED INPUT HELD LOW OR HIGH, THROUGH THE XOR
Vcar carsrc 0 dc {level*vdd}
Rcar carsrc car 1k
Rdata 0 data 1k
XMODULATOR car data 0 0 vdd vdd mod sky130_fd_sc_hd__xor2_1

* MODE INPUTS
Ren vdd en 1k
Rdrive1 vdd drive1 1k
Rdrive0 vdd drive0 1k

* DRIVER, TANK AND COIL
XDUT vdd 0 en drive1 drive0 vbn mod tank siecar_driver
XTANK vdd tank siecar_tank
Lcoil vdd coil 1u
Rcoil coil tank 8.95
XPAD tank 0 siecar_tank_pad

* LOOP PROBE
iinjv xdut.vd xdut.vdg dc 0 ac {ka}
iinji 0 xdut.vd dc 0 ac {kb}
Vrep rep 0 dc 1
XRREP rep 0 0 sky130_fd_pr__res_high_po w=0.35 l=2

.control
set noaskquit
let worst = 360
foreach state 0 1
  alterparam level=$state
  alterparam ka=1
  alterparam kb=0
  reset
  op
  set p0 = "$curplot"
  let rr = -1/i(vrep)
  ac dec 40 1k 10g
  let vy1 = v(xdut.vd)
  set p1 = "$curplot"
  alterparam ka=0
  alterparam kb=1
  reset
  ac dec 40 1k 10g
  let rrv = {$p0}.rr
  let tv = -{$p1}.vy1/({$p1}.vy1+rrv)
  let ix = (v(xdut.vd)-v(xdut.vdg))/rrv
  let ti = (1-ix)/ix
  let tl = (tv*ti-1)/(tv+ti+2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=ugf
  let pm_state = 180+phu
  let ugf_mhz = ugf/1e6
  let dc_gain_db = tdb[0]
  echo "state $state"
  print pm_state ugf_mhz dc_gain_db
  if pm_state < worst
    let worst = pm_state
  end
  destroy all
end
let pm_deg = worst
print pm_deg
quit
.endc
.end
