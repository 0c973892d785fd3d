* REFERENCE PIN
vref ref_src 0 pulse(0 {vdd} 2n 60p 60p {period/2-60p} {period})
rref ref_src ref_in 50
