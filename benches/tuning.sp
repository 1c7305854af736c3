Keedac C1 tuning: the trim code that the logic chooses in the whole modulator
.include ../cells/keedac_modulator.spice
.model keedac_logic_model d_cosim simulation="$ROOT/build/cosim/keedac_cosim.so" delay=100p

* Edges at 10 ns + k x period; reset ends at edge 8, CAL_START rises at edge 12, and the run
* stops where both integrators leave reset into step A, four cycles after the logic set the trim.
* speed comes from the header (the row's at), so the deck holds no default that would override it.
.param period={50n*(4-3*speed)}

.csparam period={period}
.csparam supply_v={vdd}

* WHOLE MODULATOR
* Zero input: both pins at VDD/2 through the source's 1 kOhm.
vsigp sigp 0 {vdd/2}
vsign sign 0 {vdd/2}
vstart startsrc 0 pwl(0 0 {10n+12.4*period} 0 {10.2n+12.4*period} {vdd})
rstart startsrc cal_start 1k
.include modulator_harness.inc

* STOP MARKER
* Rises well inside the tuning, so that only the release into step A stops the run.
varm arm 0 pwl(0 0 {10n+40*period} 0 {10.2n+40*period} 1)

.control
set num_threads=1

* WHOLE MODULATOR
* The step scales with the clock period: 1 ns and 2 ns at 20 MHz. A tuning takes about
* 100 cycles; the run is cut at 215 cycles if the integrators never leave reset.
let half = supply_v/2
let tstep = period/50
let tmax = period/25
let tstop = 10n + 215*period
save v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(cal_busy) v(xdut.rst2) v(arm) v(xdut.o1p) v(xdut.o1n)
save v(xdut.sump) v(xdut.sumn) v(xdut.vcm)
stop when v(xdut.rst2) lt $&half when v(arm) gt 0.5
tran $&tstep $&tstop 0 $&tmax
let t_last = time[length(time)-1]
let period_ns = period*1e9
print period_ns

* CODE
* Read half a cycle before the release, 3.5 cycles after the trim was set.
meas tran busy_rise when v(cal_busy)=$&half rise=1
let t_read = t_last - period/2
meas tran trim2_v find v(xdut.trim2) at=$&t_read
meas tran trim1_v find v(xdut.trim1) at=$&t_read
meas tran trim0_v find v(xdut.trim0) at=$&t_read
meas tran busy_v find v(cal_busy) at=$&t_read
let int1 = abs(v(xdut.o1p) - v(xdut.o1n))
meas tran tuning_int1_peak_v max int1 from=$&busy_rise to=$&t_last
let tuning_cycles = (t_last - busy_rise)/period

* The comparators' thresholds scale with the summer's common mode against the ladder's.
let summer_cm = (v(xdut.sump) + v(xdut.sumn))/2 - v(xdut.vcm)
meas tran summer_cm_v avg summer_cm from=$&busy_rise to=$&t_last
let summer_cm_mv = summer_cm_v*1e3
print tuning_cycles tuning_int1_peak_v summer_cm_mv

if t_last gt tstop - period
  echo "tuning failed: the integrators never left reset after CAL_START"
else
  if busy_v lt half
    echo "tuning failed: the ramp timed out and calibration ended"
  else
    let code = 4*(trim2_v gt half) + 2*(trim1_v gt half) + (trim0_v gt half)
    print code
  end
end
.endc
