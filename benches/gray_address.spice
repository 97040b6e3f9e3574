* Gray-order addresses
* Read n (n = 0..16) is of address g((n-1) mod 16), g(m) = m xor m/2: a lead-in of
* address 8, then every address once with one address bit changing per read, so the
* parity of the address alternates. Bit k < 3 of g(m) is high for (m + 2^k) mod 2^(k+2)
* >= 2^(k+1), and bit 3 for m mod 16 >= 8. Lines change at the falling CLK edge.

va0 a0_drive 0 pulse(0 {vdd} {tlead+1.5*tclk-tedge/2} {tedge} {tedge} {2*tclk-tedge} {4*tclk})
va1 a1_drive 0 pulse(0 {vdd} {tlead+2.5*tclk-tedge/2} {tedge} {tedge} {4*tclk-tedge} {8*tclk})
va2 a2_drive 0 pulse(0 {vdd} {tlead+4.5*tclk-tedge/2} {tedge} {tedge} {8*tclk-tedge} {16*tclk})
va3 a3_drive 0 pulse({vdd} 0 {tlead+0.5*tclk-tedge/2} {tedge} {tedge} {8*tclk-tedge} {16*tclk})
ra0 a0_drive a0 {rsrc}
ra1 a1_drive a1 {rsrc}
ra2 a2_drive a2 {rsrc}
ra3 a3_drive a3 {rsrc}

* screen pins held low
rscrap scr_ap 0 {rsrc}
rscrp scr_p 0 {rsrc}
