* siecar dnl: VRING at all 256 codes, drawn core (DAC, buffer, ring as the load) (DC point), writes dnl.dat
*
* A .dc sweep of vcode 0..255 step 1; behavioural sources turn it into bit levels at {vdd} or 0,
* which drive the D pins through 1 kohm. wrdata (wr_singlescale, wr_vecnames) writes a header line of
* names, then two columns: code, VRING (V), 256 rows, code ascending.
* No mismatch is asked for here: signoff's samples switch the models to the mismatch sections.

* Tight tolerances, because with ngspice's default reltol a sweep point may
* stop up to 1 mV (0.4 LSB) from its true value at an isolated code. Under the
* kit's hsa compatibility mode plain Newton fails at 216 of the 256 codes,
* even from a neighbour 0.2 mV away, and the loaded buffer alone does it. So
* noopiter goes straight to gmin stepping, with itl2 = 15 a step: 30% faster
* than trying Newton first, and the same VRING to ten digits.
.option reltol=1e-5 vntol=1e-7 itl2=15 noopiter

* supply (DC for .dc)
vsup vdd 0 dc {vdd}
* reference 0.5 V through 100 ohm (corner-independent)
vrefs vrefs 0 dc 0.5
rref vrefs vref 100
* bias current into IBIAS, 100 Mohm shunt
ibias 0 ibias dc 10u
rbias ibias 0 100meg

* code
vcode code 0 dc 0
bd7 s7 0 v = {vdd}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
bd6 s6 0 v = {vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
bd5 s5 0 v = {vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bd4 s4 0 v = {vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bd3 s3 0 v = {vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bd2 s2 0 v = {vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bd1 s1 0 v = {vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bd0 s0 0 v = {vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
rd7 s7 d7 1k
rd6 s6 d6 1k
rd5 s5 d5 1k
rd4 s4 d4 1k
rd3 s3 d3 1k
rd2 s2 d2 1k
rd1 s1 d1 1k
rd0 s0 d0 1k

* enable
ren vdd en 1k

xcore vdd 0 en vref ibias d7 d6 d5 d4 d3 d2 d1 d0 vring vbn ro ro_b siecar_core
cro ro 0 5f
crob ro_b 0 5f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vring)
dc vcode 0 255 1
wrdata dnl.dat v(vring)
let v0 = v(vring)[0]
let v255 = v(vring)[255]
print v0 v255
quit
.endc
.end
