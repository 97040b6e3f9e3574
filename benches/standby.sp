KUSL standby: supply current with the power gate shut
.include tile_fixture.spice

* asleep for the whole run, bias and clock off, inputs low
.param tsleep=1 tlead=2
ra0 a0 0 {rsrc}
ra1 a1 0 {rsrc}
ra2 a2 0 {rsrc}
ra3 a3 0 {rsrc}
rscrap scr_ap 0 {rsrc}
rscrp scr_p 0 {rsrc}

.control
set num_threads=1
tran 1n 2u
meas tran supply avg i(vsup) from=1.5u to=2u
meas tran gated avg v(xtile.vddg) from=1.5u to=2u
let standby_na = -supply*1e9
let vddg_mv = gated*1e3
print standby_na vddg_mv
.endc
.end
