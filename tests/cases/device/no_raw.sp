* divider that solves but writes no raw file
v1 1 0 1.2
r1 1 2 1k
r2 2 0 1k
.control
op
quit
.endc
.end
