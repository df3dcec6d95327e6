from measure import main, report, run_folder
from rf_post import SPAN, open_path_s12_db, read_network


def measure():
    network = read_network(run_folder() / "rf_path.s2p", SPAN)
    report({"path_s12_max_db": open_path_s12_db(network)})


if __name__ == "__main__":
    main(measure)
