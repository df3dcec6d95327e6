# Hand-worked input device at 5.8 GHz: an HBT array near 5 mA with about
# 0.55 pF of input capacitance, at T = 300 K so that VT is easy to check.
# Each line of [working] gives the arithmetic that produced it, and
# [expected] is worked from those lines by hand.

[device]
y11 = [0.002, 0.020]   # S
y21 = [0.200, -0.040]  # S
ic = 5.0e-3            # A
ib = 10.0e-6           # A, beta of 500
r_series = 3.0         # ohm, rE + rB
temp_c = 26.85         # 300 K

[working]
vt = 0.02585200               # V, 1.380649e-23 * 300 / 1.602176634e-19
y21_squared = 0.0416          # S^2, 0.200^2 + 0.040^2
two_vt_y21_squared = 2.150886e-3  # 2 * 0.025852 * 0.0416
shot_term = 2.324623          # ohm, Ic / (2 VT |Y21|^2) = 5e-3 / 2.150886e-3
c11 = 5.324623                # ohm, 2.324623 + 3
y11_squared = 4.04e-4         # S^2, 0.002^2 + 0.020^2
c22 = 1.132556e-3             # S, (10e-6 * 0.0416 + 5e-3 * 4.04e-4) / 2.150886e-3 = 2.436e-6 / 2.150886e-3
c12 = [4.649246e-3, -4.649246e-2]  # 2.324623 * (0.002 - j 0.020)

[expected]
rn = 5.324623                 # ohm, C11
bsop = -8.731597e-3           # S, -4.649246e-2 / 5.324623
gsop = 1.168165e-2            # S, sqrt(1.132556e-3 / 5.324623 - (8.731597e-3)^2) = sqrt(2.127017e-4 - 7.624078e-5)
fmin = 1.133699               # 1 + 2 * (4.649246e-3 + 5.324623 * 1.168165e-2), against a 300 K source
fmin_ieee = 1.138310          # 1 + 0.133699 * 300 / 290
fmin_db = 0.5626              # dB, 10 log10(1.138310)
