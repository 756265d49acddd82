* siecar stability: buffer loop gain (Tian/Middlebrook) with the DAC and the ring as its load, codes 0, 128, 255
*
* The whole loop closes inside siecar_buf (pass device -> VRING -> divider -> inverting input), so the
* probe sits on the divider's last top resistor XRA9 (xcore.xbuf.fa8 -> xcore.xbuf.fb). Both nets are
* labelled in the drawn core's top cell, so the extracted netlist keeps them. A poly resistor is a pure
* series resistance with its parasitic capacitance at its two ends, so a voltage source V in series
* with it equals a current V/R across it (Norton). Run 1: 1 A across XRA9 = voltage injection of R volts
* at its fa8 end. Run 2: 1 A into xbuf.fa8 = current injection at the same point. R comes from a replica
* of XRA9 (w=1.41 l=68.2; keep it equal to the divider's unit) at the same corner.
*   Tv = -v(fa8)/(v(fa8)+R), Ti = (1-ix)/ix with ix = (v(fa8)-v(fb))/R, T = (Tv*Ti-1)/(Tv+Ti+2)

.param code=0 ka=1 kb=0
.param b7={floor((code+0.5)/128)-2*floor((code+0.5)/256)}
.param b6={floor((code+0.5)/64)-2*floor((code+0.5)/128)}
.param b5={floor((code+0.5)/32)-2*floor((code+0.5)/64)}
.param b4={floor((code+0.5)/16)-2*floor((code+0.5)/32)}
.param b3={floor((code+0.5)/8)-2*floor((code+0.5)/16)}
.param b2={floor((code+0.5)/4)-2*floor((code+0.5)/8)}
.param b1={floor((code+0.5)/2)-2*floor((code+0.5)/4)}
.param b0={floor((code+0.5)/1)-2*floor((code+0.5)/2)}

* supply (DC for .op/.ac), with a 0 V sensor
vsup vdd 0 dc {vdd}
vsc vdd vdd_core dc 0
* reference 0.5 V through 100 ohm (corner-independent)
vrefs vrefs 0 dc 0.5
rref vrefs vref 100
* bias current into IBIAS, 100 Mohm shunt
ibias 0 ibias dc 10u
rbias ibias 0 100meg

* code inputs: logic levels through 1 kohm
vd7 s7 0 dc {b7*vdd}
vd6 s6 0 dc {b6*vdd}
vd5 s5 0 dc {b5*vdd}
vd4 s4 0 dc {b4*vdd}
vd3 s3 0 dc {b3*vdd}
vd2 s2 0 dc {b2*vdd}
vd1 s1 0 dc {b1*vdd}
vd0 s0 0 dc {b0*vdd}
rd7 s7 d7 1k
rd6 s6 d6 1k
rd5 s5 d5 1k
rd4 s4 d4 1k
rd3 s3 d3 1k
rd2 s2 d2 1k
rd1 s1 d1 1k
rd0 s0 d0 1k

* drawn core with the ring as the buffer's load; restorer inputs stand as 5 fF
ren vdd en 1k
xcore vdd_core 0 en vref ibias d7 d6 d5 d4 d3 d2 d1 d0 vring vbn ro ro_b siecar_core
cro ro 0 5f
crob ro_b 0 5f

* loop probe (see above)
iinjv xcore.xbuf.fa8 xcore.xbuf.fb dc 0 ac {ka}
iinji 0 xcore.xbuf.fa8 dc 0 ac {kb}
* replica of XRA9 for its resistance
vrep rep 0 dc 1
xrrep rep 0 0 sky130_fd_pr__res_high_po w=1.41 l=68.2

.control
set noaskquit
foreach c 0 128 255
  alterparam code=$c
  alterparam ka=1
  alterparam kb=0
  reset
  op
  set p0 = "$curplot"
  let rr = -1/i(vrep)
  let icore = i(vsc)
  let vr = v(vring)
  echo "code $c"
  print vr icore
  ac dec 50 1k 2g
  let vy1 = v(xcore.xbuf.fa8)
  set p1 = "$curplot"
  alterparam ka=0
  alterparam kb=1
  reset
  ac dec 50 1k 2g
  let rrv = {$p0}.rr
  let tv = -{$p1}.vy1/({$p1}.vy1+rrv)
  let ix = (v(xcore.xbuf.fa8)-v(xcore.xbuf.fb))/rrv
  let ti = (1-ix)/ix
  let tl = (tv*ti-1)/(tv+ti+2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=ugf
  let pm_deg = 180+phu
  let ugf_mhz = ugf/1e6
  let dc_gain_db = tdb[0]
  let ph_dc = tph[0]
  print ph_dc
  print pm_deg
  print ugf_mhz
  print dc_gain_db
  destroy all
end
quit
.endc
.end
