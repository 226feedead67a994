two-pole loop broken by a tian probe
* T(s) = 500 / ((1 + s/(2 pi 1k)) (1 + s/(2 pi 1meg)))
e1 n1 0 0 b 1000
r1 n1 n2 1k
c1 n2 0 159.1549431n
e2 n3 0 n2 0 1
r2 n3 a 10k
c2 a 0 31.83098862p
rb b 0 10k

* probe
vi b a dc 0 ac 1
ii 0 b dc 0 ac 0

.control
set num_threads=1
ac dec 10 10 100meg
wrdata tian_vrun.txt v(b) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 10 10 100meg
wrdata tian_irun.txt v(b) i(vi)
.endc
.end
