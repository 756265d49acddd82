# SIECAR real-number model

The model is SystemVerilog in model/, run by Icarus. siecar_carrier turns the
DAC code into the restorer's carrier, siecar_bpsk turns the carrier and DATA
into the coil current, and siecar_top joins them behind the analog macro's
pins with the modes. The search logic runs on siecar_carrier in the
cal, pattern and typ benches, and the model bench (`scripts/model.tcl`,
`make model`) fits both modules at one corner and compares them with the
transistors. Every parameter comes from block runs at that corner, made by the
same bench in the same run.

## Code to frequency

    f(code) = H(code) + d0 + d1 (code - k)    for k <= code <= k+1
    f(code) = H(code) + w d0                  below k
    f(code) = H(code) + w (d0 + d1)           above k+1

- H is the monotone cubic through the transistor frequencies at the nine fit
  codes 0, 32, 64, ..., 224 and 255, with Fritsch-Carlson slopes. It cannot
  turn down between two fit points, so the search always sees a monotonic map.
- k and k+1 are the codes that bracket the search's first pick. They are
  simulated on transistors, and d0 and d1 make the map exact at both.
- w is 1 at the bracket and falls linearly to 0 at 16 codes from it. Only the
  end values leave the bracket. d1 holds the step from k to k+1, which is the
  ladder's own DNL there, and carried as a slope it would reach the codes
  8 codes away about four times over (by arithmetic, a 0.7 LSB step at
  k = 223 would put code 214 2.4% low).

Every fit code has D4 to D0 equal. A slip between the low bits therefore moves
no fit point and shows at the agreement codes, 85, 171 and 214, which mix the
low bits. An agreement code that meets a fit or bracket code moves up by one
(down where the code above is taken too).

The ring's frequency is far from quadratic in code. At tt it rises by
32 kHz a code near code 0 and by 320 kHz a code near code 255, and a quadratic
through codes 0, 96, 192 and 255 missed code 85 by 5.2% (doc/failures.md).
Nine fit points cost no more simulation than the old four, because they are
taken in one transient of one loaded core. Code 0 gets 1.9 us for the start-up
and every later code 0.6 us to settle to 0.01%, and each is then counted over
0.6 us, or over 1.4 us for codes 0 and 32, which may run near the 3 MHz floor
at ss_cold: the counter needs three edges, and 1.4 us holds four periods
there.

## Settling

    df/dt = (f(code) - f) / tau, at most slew_up rising and slew_down falling

The frequency is advanced exactly between events, a slewed part and then the
exponential tail, and a new half period is taken at every carrier edge. tau
and the slew rates come from VRING in a step run of one loaded core at the
settling bench's times (code 255 from the supply ramp, 255 to 0 at 3 us, back
to 255 at 8.5 us). The slew is
the mean rate from 20% to 60% of the VRING step and tau the least-squares
slope of the log of the remaining error from 25% to 3% of the step
(`measure/step.tcl`); the two steps' tau are averaged. The VRING rate is
turned into Hz/s with the map's span, (H(255) - H(0)) over the VRING step.

## BPSK output

    drain = fraction(DRIVE) I_dc(v_tank), while MOD and EN are high
    i'' + (w0 / Q) i' + w0^2 i = w0^2 drain
    v_tank = VDD - L i' - R i

- MOD is CAR xor DATA, and the drain follows it after the XOR-to-drain delay.
- I_dc is the driver's drain current at DRIVE 11 against its drain voltage,
  33 points of a DC sweep with MOD high. The curve matters: a plain on-current
  gave 16.5 mA of coil current at tt against the transistors' 10.1 mA,
  because at that swing the drain spends part of each on-phase in triode, and
  a sharp knee (the lesser of ion and g_on v_tank) still read 25% high at
  DRIVE 01, where the drain stays lower on the curve.
- fraction(DRIVE) is each setting's on-current with the drain at VDD over
  DRIVE 11's, from one operating point of the driver at each setting (about
  0.25, 0.50, 0.75 and 1).
- f0 and Q come from a small-signal run of the tank with the driver off and
  the 1 pF pad: f0 where the coil current lags the drain current by 90
  degrees, and Q the coil gain there.
- L and R are the coil's own 1 uH and 8.95 ohm, which the bench places off
  chip.
- The tank is stepped exactly every 50 ps with the drain current held.

The delay is measured in a block run of the XOR, driver, tank and coil, driven
at the searched code's transistor frequency from a 1 kohm source with 1 ns
edges, in which DATA rises once the tank has settled. The same run gives the
transistors' coil amplitude over the five carrier cycles before the flip, and
the model's is read the same way from its own run of the flip.

## Pins and modes

siecar_top (model/siecar_top.sv) has the analog macro's pins in its port
order. The supplies and references are real values:

| Pin | In the model |
|---|---|
| VDD, VSS | the blocks run while VDD - VSS is at least 1.62 V; above 1.98 V the model reports an error once |
| IBIAS | the blocks run while at least 5 uA flows into the pin |
| VREF | the map was fitted at 0.500 V and does not follow it; the model reports an error once if it leaves 1% while running |
| EN | low stops the carrier with CAR low and turns the driver off, and the coil current rings down at the tank's f0 and Q; on its rise the carrier returns at its settled frequency after the wake time |
| DRIVE1, DRIVE0 | scale the drain current by the setting's fraction; X while EN is high is fatal |
| D7..D0, DATA | the code and the data, as in siecar_carrier and siecar_bpsk; the code may change in standby |
| CAR, TANK | the carrier, and the drain voltage (real) |

The model bench fits the wake time at the searched code: its settling run
drops EN (with IBIAS) for 0.3 us once the code steps are done and raises it at
that code. A second wake, at code 255, is the comparison, because the
transistors' wake depends on the code (0.297, 0.341 and 0.333 us at codes 0,
183 and 255 at tt). Its flip run changes DRIVE from 11 to 01 after the flip
and then drops EN, so that the coil current at 01 and its ring-down are read
from the transistors and the model alike. model.modes_err_pct is the worst of
the three errors (wake_error_pct, drive_error_pct, decay_error_pct). No row
holds it: the transistors' wake reading ends on a carrier cycle, which is 10%
of the wake at 28.5 MHz, and the searched code moved by four codes between
two runs of the same bench while its wake reading moved by 27 ns, close to
one cycle. In scratch runs of the bench the coil current at DRIVE 01 agreed
within 2% at tt and ss_cold, but read 9.9% low at ff_hot, where the tank
resonates at 30.0 MHz, and the full-drive coil current there read 12% low as
well, so the model's tank is the weaker part off resonance.

## Model bench figures

The model bench prints, at each corner:

| Figure | Meaning |
|---|---|
| agree_pct | worst frequency error of the map at the agreement codes, held to 2% by model_agreement |
| error_85_pct, error_171_pct, error_214_pct | each code's error, model less transistors over transistors |
| code_85, code_171, code_214 | the code simulated in its place |
| settle_us, model_settle_us | full-scale settling time to 1% of the final frequency, transistors and model, worst of both steps |
| tau_ns, slew_up_v_us, slew_down_v_us | the settling parameters as read from VRING |
| coil_ma, model_coil_ma | steady coil amplitude before the flip, block run and model |
| f_tank_mhz, q_tank, delay_ns, ion_ma, g_on_ms | the output parameters |
| modes_err_pct, wake_error_pct, drive_error_pct, decay_error_pct | the modes against the transistors, as above |
| code, carrier_mhz | the searched code and the map's frequency there |

It also writes curve.dat (the map at every code), points.dat (every code
simulated on transistors, with its role) and flip.dat (coil current through
the flip, transistors and model) into its run folder, for the datasheet.

## Sweeps

`make sweeps` runs the map over all 256 codes and the transistors at codes
16, 48, 80, 112, 144, 176, 208 and 240 (halfway between fit codes) and at the
agreement codes, at every corner (`benches/sweeps.toml`,
`scripts/sweeps.tcl`). Each transistor code is its own run, so a code that
fails is recorded without losing the others. Each corner's table, failed codes
included, goes to results/sweeps/CORNER.csv, headed by the command, the commit
and the time of the run.
