"""Reset test of the lane logic"""

import argparse

from saptx import logic


def unknown_outputs(record):
    """Unknown output bits held in reset and after its release, from the reset session's record."""
    for name in ("during_reset", "after_reset", "bits"):
        value = record.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"the reset session gave {name} = {value!r}, expected a count")
    if record["bits"] == 0:
        raise ValueError("the reset session saw no output bits")
    return record["during_reset"] + record["after_reset"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Unknown outputs of the lane logic after reset, in Icarus.")
    parser.parse_args(argv)

    print(f"reset: {logic.TOP} in Icarus, inputs held low, reset for 4 ph0 cycles", flush=True)
    record = logic.simulate("reset", {})
    print(f"reset: {record['bits']} output bits on {len(record['outputs'])} ports", flush=True)
    print(f"reset: {record['during_reset']} unknown while in reset, {record['after_reset']} unknown "
          f"8 cycles after release", flush=True)
    print(f"unknown_outputs = {unknown_outputs(record)}")


if __name__ == "__main__":
    main()
