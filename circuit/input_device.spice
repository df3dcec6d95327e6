* Q1 array for the noise match, repeated instances so that each one takes its own mismatch draw
.subckt input_device c b e gnd

* EMITTER COUNT
* 150 emitters at 33 uA each put Re(Zsopt) near 50 ohm at 5.8 GHz (noise-parameter sizing)
xq1  c b e gnd npn13G2 Nx=10
xq2  c b e gnd npn13G2 Nx=10
xq3  c b e gnd npn13G2 Nx=10
xq4  c b e gnd npn13G2 Nx=10
xq5  c b e gnd npn13G2 Nx=10
xq6  c b e gnd npn13G2 Nx=10
xq7  c b e gnd npn13G2 Nx=10
xq8  c b e gnd npn13G2 Nx=10
xq9  c b e gnd npn13G2 Nx=10
xq10 c b e gnd npn13G2 Nx=10
xq11 c b e gnd npn13G2 Nx=10
xq12 c b e gnd npn13G2 Nx=10
xq13 c b e gnd npn13G2 Nx=10
xq14 c b e gnd npn13G2 Nx=10
xq15 c b e gnd npn13G2 Nx=10

* ARRAY WIRING
* base and collector buses, about 80 um of 2 um Metal2 over the row
xcb b gnd cparasitic c=12f
xcc c gnd cparasitic c=12f
xce e gnd cparasitic c=8f
.ends input_device
