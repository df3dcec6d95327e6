* Q1 array for the noise match, repeated instances so that each one takes its own mismatch draw
.subckt input_device c b e gnd

* EMITTER COUNT
* 59 emitters at 50 uA each put Re(Zsopt) at 50 ohm at 5.8 GHz (make sizing)
xq1 c b e gnd npn13G2 Nx=10
xq2 c b e gnd npn13G2 Nx=10
xq3 c b e gnd npn13G2 Nx=10
xq4 c b e gnd npn13G2 Nx=10
xq5 c b e gnd npn13G2 Nx=10
xq6 c b e gnd npn13G2 Nx=9

* ARRAY WIRING
* base and collector buses, about 35 um of 2 um Metal2 over the row
xcb b gnd cparasitic c=6f
xcc c gnd cparasitic c=6f
xce e gnd cparasitic c=4f
.ends input_device
