* rhigh and rppd at two widths and two lengths, res_typ at 27 C: r1 to r4 rhigh, r5 to r8 rppd
.lib cornerRES.lib res_typ
.temp 27
V1 a1 0 0.1
X1 a1 0 0 rhigh w=0.5u l=120u
V2 a2 0 0.1
X2 a2 0 0 rhigh w=0.5u l=20u
V3 a3 0 0.1
X3 a3 0 0 rhigh w=2u l=120u
V4 a4 0 0.1
X4 a4 0 0 rhigh w=2u l=20u
V5 a5 0 0.1
X5 a5 0 0 rppd w=0.5u l=120u
V6 a6 0 0.1
X6 a6 0 0 rppd w=0.5u l=20u
V7 a7 0 0.1
X7 a7 0 0 rppd w=2u l=120u
V8 a8 0 0.1
X8 a8 0 0 rppd w=2u l=20u
.control
set num_threads=1
set numdgt=10
op
let r1 = -0.1/i(v1)
print r1
let r2 = -0.1/i(v2)
print r2
let r3 = -0.1/i(v3)
print r3
let r4 = -0.1/i(v4)
print r4
let r5 = -0.1/i(v5)
print r5
let r6 = -0.1/i(v6)
print r6
let r7 = -0.1/i(v7)
print r7
let r8 = -0.1/i(v8)
print r8
.endc
.end
