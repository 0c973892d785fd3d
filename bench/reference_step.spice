* REFERENCE PIN WITH A FREQUENCY STEP
* Two pulse trains in series make one source behind the pin's 50 Ohm. The first stops after
* first_cycles pulses, and the second starts one first period after the last rising edge of the
* first, so the step lands on a whole cycle with no runt pulse.
.param step_at={2n + first_cycles*first_period}
vfirst ref_src ref_step pulse(0 {vdd} 2n 60p 60p {first_period/2-60p} {first_period} {first_cycles})
vsecond ref_step 0 pulse(0 {vdd} {step_at} 60p 60p {period/2-60p} {period})
rref ref_src ref_in 50
