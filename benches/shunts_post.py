from measure import main, report, run_folder, value_at
from rf_post import BAND, CARRIER, read_network


def shunt_resistances(network):
    """Real part of the impedance to ground at base (port 1) and coll (port 2) at 5.8 GHz.

    Each is the driving-point impedance with the other port open, so the two shunts are judged
    apart from the bench's port resistance.
    """
    impedance = network.z
    base = value_at(network.f, impedance[:, 0, 0].real, CARRIER)
    coll = value_at(network.f, impedance[:, 1, 1].real, CARRIER)
    return base, coll


def measure():
    base, coll = shunt_resistances(read_network(run_folder() / "shunts.s2p", BAND))
    report({"shunt_r_ohm": max(base, coll), "base_r_ohm": base, "coll_r_ohm": coll})


if __name__ == "__main__":
    main(measure)
