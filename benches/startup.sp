nerpipe start-up from discharged capacitors with a supply ramp

.include ../cells/nerpipe.spice
.include logic_cosim.spice
.include dut.spice

.param vdd=1.2
.param thalf=50n
.param tramp=100n
.param tstart={tramp+300n}

* Supply, references and bias ramp together from zero
vsup vsupply 0 pwl(0 0 {tramp} {vdd})
rsup vsupply vdd 0.5
cdecap vdd 0 200p
vrefpsrc vrefp_src 0 pwl(0 0 {tramp} 0.8)
rrefp vrefp_src vrefp 20
crefp vrefp 0 100p
vrefnsrc vrefn_src 0 pwl(0 0 {tramp} 0.4)
rrefn vrefn_src vrefn 20
crefn vrefn 0 100p
vcmsrc vcm_src 0 pwl(0 0 {tramp} 0.6)
rcm vcm_src vcm 20
ccm vcm 0 100p
ibias vdd ibias pwl(0 0 {tramp} 10u)
rbias vdd ibias 10meg

* Clock starts with its first rising edge half a half-phase after the ramp
vclk clk_src 0 pulse(0 {vdd} {tramp+thalf/2} 0.2n 0.2n {thalf-0.2n} {2*thalf})
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {tstart-5n} 0 {tstart-4.8n} {vdd})

* Pixel at mid scale
vinp vinp_src 0 pwl(0 0 {tramp} 0.6)
vinn vinn_src 0 pwl(0 0 {tramp} 0.6)

* Converge each point to 1e-4 and give back the truncation tolerance that XSPICE
* takes away. With reltol 1e-3 the loosely converged charges made the truncation
* estimate collapse, and runs stopped with "timestep too small".
.option method=gear reltol=1e-4 xtrtol=3 rshunt=1e12
.save v(outp) v(outn) v(vcm)
.tran 2n 1.2u uic

.control
run
let cm_error = abs((v(outp) + v(outn)) / 2 - v(vcm))

* Read the common mode 1 ns before every clock edge, where each phase has settled, and
* keep the last reading outside 20 mV. The edges follow the 100 ns ramp every 50 ns.
* The run ends at 1.2 us, so a common mode still outside 20 mV in the last 200 ns
* of it fails the row, although the row allows 2 us.
let edge = 124n
let outside = 0
while edge < 1.18u
  meas tran cm_at_edge find cm_error at=$&edge
  if cm_at_edge > 0.02
    let outside = edge
  end
  let edge = edge + 50n
end
let settle_us = (124n - 100n) * 1e6
if outside > 0
  let settle_us = (outside + 50n - 100n) * 1e6
end
if outside > 0.97u
  let settle_us = 1e3
end

* Fail the row when the run stopped short, because every reading past the stop fails
let reached = time[length(time)-1]
if reached < 1.19u
  echo "startup: the run stopped at $&reached s"
  let settle_us = 1e3
end
meas tran final_error find cm_error at=1.174u
let final_mv = final_error * 1e3
echo "settle_us = $&settle_us"
echo "final_cm_error_mv = $&final_mv"
rusage totiter tranpoints accept
* Quit here, because batch mode would otherwise run the whole analysis a second time.
quit
.endc

.end
