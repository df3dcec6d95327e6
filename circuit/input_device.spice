* Q1 array for the noise match, repeated instances so that each one takes its own mismatch draw
.subckt input_device c b e vss

* EMITTER COUNT
* 59 emitters at 50 uA each put Re(Zsopt) at 50 ohm at 5.8 GHz (make sizing), rounded up to
* six whole Nx=10 instances. The extraction splits an array of mixed Nx into single emitters.
xq1 c b e vss npn13G2 Nx=10
xq2 c b e vss npn13G2 Nx=10
xq3 c b e vss npn13G2 Nx=10
xq4 c b e vss npn13G2 Nx=10
xq5 c b e vss npn13G2 Nx=10
xq6 c b e vss npn13G2 Nx=10
.ends input_device
