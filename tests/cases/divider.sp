* divider
v1 1 0 1.5
r1 1 2 1k
r2 2 0 3k
.control
set filetype=binary
op
write out.raw v(1) v(2)
quit
.endc
.end
