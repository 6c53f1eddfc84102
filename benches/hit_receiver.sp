* hit receiver delay against trim code
.include ../spice/hit_receiver.spice

* SUPPLIES
vsup vdda 0 {vdd}
vlogic vddd 0 {vdd}

* HIT, one rising edge in each 5 ns code slot
* Hits are held 3 ns, and the code 8 slot has the 2 ns high time of the 250 MHz clock.
vhit src 0 pwl(0 0 1.45n 0 1.55n 1.8 4.45n 1.8 4.55n 0 6.45n 0 6.55n 1.8 9.45n 1.8 9.55n 0 11.45n 0 11.55n 1.8 14.45n 1.8 14.55n 0 16.45n 0 16.55n 1.8 19.45n 1.8 19.55n 0 21.45n 0 21.55n 1.8 24.45n 1.8 24.55n 0 26.45n 0 26.55n 1.8 29.45n 1.8 29.55n 0 31.45n 0 31.55n 1.8 34.45n 1.8 34.55n 0 36.45n 0 36.55n 1.8 39.45n 1.8 39.55n 0 41.45n 0 41.55n 1.8 43.45n 1.8 43.55n 0 46.45n 0 46.55n 1.8 49.45n 1.8 49.55n 0 51.45n 0 51.55n 1.8 54.45n 1.8 54.55n 0 56.45n 0 56.55n 1.8 59.45n 1.8 59.55n 0 61.45n 0 61.55n 1.8 64.45n 1.8 64.55n 0 66.45n 0 66.55n 1.8 69.45n 1.8 69.55n 0 71.45n 0 71.55n 1.8 74.45n 1.8 74.55n 0 76.45n 0 76.55n 1.8 79.45n 1.8 79.55n 0)
rsrc src in 50

* TRIM CODE, stepped at the start of each slot
vcode0 code0 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0 65n 0 65.1n {vdd} 70n {vdd} 70.1n 0 75n 0 75.1n {vdd})
vcode1 code1 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})
vcode2 code2 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd})
vcode3 code3 0 pwl(0 0 40n 0 40.1n {vdd})
xbuf0 code0 0 0 vddd vddd trim0 sky130_fd_sc_hd__buf_1
xbuf1 code1 0 0 vddd vddd trim1 sky130_fd_sc_hd__buf_1
xbuf2 code2 0 0 vddd vddd trim2 sky130_fd_sc_hd__buf_1
xbuf3 code3 0 0 vddd vddd trim3 sky130_fd_sc_hd__buf_1

* RECEIVER
xdut in trim0 trim1 trim2 trim3 out vdda 0 hit_receiver

* LOAD, 20 flip-flop clock pins
xff0 out 0 0 0 vddd vddd q0 sky130_fd_sc_hd__dfxtp_1
xff1 out 0 0 0 vddd vddd q1 sky130_fd_sc_hd__dfxtp_1
xff2 out 0 0 0 vddd vddd q2 sky130_fd_sc_hd__dfxtp_1
xff3 out 0 0 0 vddd vddd q3 sky130_fd_sc_hd__dfxtp_1
xff4 out 0 0 0 vddd vddd q4 sky130_fd_sc_hd__dfxtp_1
xff5 out 0 0 0 vddd vddd q5 sky130_fd_sc_hd__dfxtp_1
xff6 out 0 0 0 vddd vddd q6 sky130_fd_sc_hd__dfxtp_1
xff7 out 0 0 0 vddd vddd q7 sky130_fd_sc_hd__dfxtp_1
xff8 out 0 0 0 vddd vddd q8 sky130_fd_sc_hd__dfxtp_1
xff9 out 0 0 0 vddd vddd q9 sky130_fd_sc_hd__dfxtp_1
xff10 out 0 0 0 vddd vddd q10 sky130_fd_sc_hd__dfxtp_1
xff11 out 0 0 0 vddd vddd q11 sky130_fd_sc_hd__dfxtp_1
xff12 out 0 0 0 vddd vddd q12 sky130_fd_sc_hd__dfxtp_1
xff13 out 0 0 0 vddd vddd q13 sky130_fd_sc_hd__dfxtp_1
xff14 out 0 0 0 vddd vddd q14 sky130_fd_sc_hd__dfxtp_1
xff15 out 0 0 0 vddd vddd q15 sky130_fd_sc_hd__dfxtp_1
xff16 out 0 0 0 vddd vddd q16 sky130_fd_sc_hd__dfxtp_1
xff17 out 0 0 0 vddd vddd q17 sky130_fd_sc_hd__dfxtp_1
xff18 out 0 0 0 vddd vddd q18 sky130_fd_sc_hd__dfxtp_1
xff19 out 0 0 0 vddd vddd q19 sky130_fd_sc_hd__dfxtp_1
* wire estimate
cwire out 0 30f

.tran 10p 80n

.control
set num_threads=1
save in out vdda vsup#branch
run

* A failed meas keeps the value it had, so every result starts at 1 s and a miss shows as a huge delay.
let half = v(vdda)[0] / 2
let low = v(vdda)[0] * 0.1
let high = v(vdda)[0] * 0.9
let delays = vector(16)
let index = 0
while index < 16
  let slot = index + 1
  let delay = 1
  meas tran delay trig v(in) val=0.9 rise=$&slot targ v(out) val=$&half rise=$&slot
  let delays[index] = delay
  let index = index + 1
end

let steps = delays[1,15] - delays[0,14]
let step_min = vecmin(steps) * 1e12
let step_max = vecmax(steps) * 1e12
let flat = steps le 0
let nonmono = mean(flat) * length(flat)
let code8 = delays[8] * 1e12

let edge = 1
meas tran edge trig v(out) val=$&low rise=9 targ v(out) val=$&high rise=9
let edge_ps = edge * 1e12

let width = 1
meas tran width trig v(out) val=$&half rise=9 targ v(out) val=$&half fall=9
let high_ps = width * 1e12

* Power of three receivers at code 8, one on the 250 MHz clock and two on 10 MHz hits
let supply = 1
meas tran supply avg vsup#branch from=40.5n to=45.5n
let energy = -supply * v(vdda)[0] * 5e-9
let power_uw = energy * 270e6 * 1e6

echo "trim_step_min_ps = $&step_min"
echo "trim_step_max_ps = $&step_max"
echo "nonmonotonic = $&nonmono"
echo "delay_code8_ps = $&code8"
echo "out_edge_ps = $&edge_ps"
echo "out_high_ps = $&high_ps"
echo "power_three_uw = $&power_uw"
echo "span_ns = 80"
rusage
.endc
.end
