import argparse
import os
import sys
from pathlib import Path

from capsiro.gain import MeasurementError, conversion_gain_db, if_phase_deg, polarity_swapped
from capsiro.rawfile import RawFileError, find_plot, read_raw, vector

RAW_NAME = "chain.raw"
RF_POWER_DBM = -45.0
RF_MHZ = 2150.0
LO_MHZ = 2140.0
WINDOW_START_NS = 40.0
WINDOW_STOP_NS = 140.0


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m capsiro.chain")
    parser.add_argument("--raw", type=Path, help="raw file, default $SIGNOFF_DIR/chain.raw")
    parser.add_argument("--rf-dbm", type=float, default=RF_POWER_DBM)
    parser.add_argument("--rf-mhz", type=float, default=RF_MHZ)
    parser.add_argument("--lo-mhz", type=float, default=LO_MHZ)
    parser.add_argument("--start-ns", type=float, default=WINDOW_START_NS)
    parser.add_argument("--stop-ns", type=float, default=WINDOW_STOP_NS)
    return parser.parse_args(argv)


def raw_path(arguments):
    if arguments.raw is not None:
        return arguments.raw
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("SIGNOFF_DIR is not set and no --raw was given")
    return Path(folder) / RAW_NAME


def measure(path, rf_dbm, rf_mhz, lo_mhz, start_ns, stop_ns):
    transient = find_plot(read_raw(path), "transient")
    time = vector(transient, "time")
    output = vector(transient, "v(ifp)") - vector(transient, "v(ifn)")
    gate = vector(transient, "v(xdut.rfp)") - vector(transient, "v(xdut.rfn)")
    lo = vector(transient, "v(xdut.lop)") - vector(transient, "v(xdut.lon)")

    if_frequency = abs(rf_mhz - lo_mhz) * 1e6
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    gain = conversion_gain_db(time, output, if_frequency, rf_dbm, start, stop)
    phase = if_phase_deg(time, output, gate, lo, if_frequency, start, stop)
    return gain, phase


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        path = raw_path(arguments)
        gain, phase = measure(path, arguments.rf_dbm, arguments.rf_mhz, arguments.lo_mhz,
                              arguments.start_ns, arguments.stop_ns)
    except (RawFileError, MeasurementError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    # Print no figure from a swapped output, so that its gain cannot pass.
    if polarity_swapped(phase):
        print(f"chain: IF output is {phase:.1f} degrees from the commutated gate signal, "
              "so ifp and ifn or lop and lon are swapped", file=sys.stderr)
        return 1

    print(f"gain_db = {gain:.3f}")
    print(f"if_phase_deg = {phase:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
