rc plots in binary and ascii raw files
v1 in 0 dc 0.5 ac 1 sin(0.5 0.2 1meg)
r1 in out 1k
c1 out 0 159.15p
.control
op
ac dec 20 1k 100meg
tran 10n 3u
noise v(out) v1 dec 10 1k 10meg
write formats_binary.raw op1.all ac1.all tran1.all noise1.all noise2.all
set filetype=ascii
write formats_ascii.raw op1.all ac1.all tran1.all noise1.all noise2.all
.endc
.end
