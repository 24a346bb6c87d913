* RC low-pass written to binary and ascii raw files
v1 in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 159.155p

.control
set num_threads=1

* AC IN BOTH FORMATS
ac dec 10 1k 100meg
let h = v(out)/v(in)
write rc_binary.raw h v(out)
set filetype=ascii
write rc_ascii.raw h v(out)

* TWO PLOTS IN ONE FILE
tran 2n 3u
let vsrc = v(in)
write rc_plots_ascii.raw vsrc v(out) ac1.h
set filetype=binary
write rc_plots.raw vsrc v(out) ac1.h
.endc
.end
