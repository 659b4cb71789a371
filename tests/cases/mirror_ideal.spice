* Square-law stand-ins for the mirror benches' own tests
* Level 1 devices with known width errors. At matched drain voltage the
* current ratio is exactly the width ratio, and with no channel-length
* modulation gm/ID is 2 / (VGS - VT).
.model nsquare nmos level=1 vto=0.5 kp=200u lambda=0.05
.model nflat nmos level=1 vto=0.5 kp=200u lambda=0
.model psquare pmos level=1 vto=-0.5 kp=100u lambda=0.05

.subckt ideal_wide D1 D2 S1 S2 G B
m1 D1 G S1 B nsquare w=10u l=10u
m2 D2 G S2 B nsquare w=10.2u l=10u
.ends

.subckt ideal_narrow D1 D2 S1 S2 G B
m1 D1 G S1 B nsquare w=10u l=10u
m2 D2 G S2 B nsquare w=9.8u l=10u
.ends

.subckt ideal_flat D1 D2 S1 S2 G B
m1 D1 G S1 B nflat w=10u l=10u
m2 D2 G S2 B nflat w=10u l=10u
.ends

.subckt ideal_garbled D1 D2 G B
m1 D1 G B B nsquare w=10u l=10u
.ends

* M1 2 % wide, M2 2 % narrow, M3 as the diode M8, M9 5 % wide
.subckt ideal_array D1 D2 D3 D4 D5 S1 S2 S3 S4 S5 G B
m1 D1 G S1 B psquare w=20.4u l=10u
m2 D2 G S2 B psquare w=19.6u l=10u
m3 D3 G S3 B psquare w=20u l=10u
m8 D4 G S4 B psquare w=20u l=10u
m9 D5 G S5 B psquare w=21u l=10u
.ends
