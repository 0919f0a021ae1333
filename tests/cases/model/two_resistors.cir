* Two resistors as a divider, for the noise reader
v1 top 0 dc 0 ac 1
r1 top mid 1k
r2 mid 0 9k
.control
noise v(mid) v1 dec 1 10 100 1
setplot noise1
set filetype=binary
write noise.raw
.endc
.end
