import argparse
import re
import sys

SUMMARY = re.compile(r"^#(stdCellPinNoAp|stdCellPinCnt)\s*=\s*(\d+)\s*$")
POINT = re.compile(r"^pin_access (\S+) (\S+) (?:(-?\d+) (-?\d+) (on_track|off_track)|(none))$")
NO_ACCESS = re.compile(r"[Nn]o access point")


def read(path):
    summary = {}
    pins = {}
    complaints = []
    with open(path) as log:
        for number, line in enumerate(log, 1):
            line = line.rstrip("\n")
            match = SUMMARY.match(line)
            if match:
                # Pin access can run again after antenna repair, so the worst run counts.
                key, value = match.group(1), int(match.group(2))
                summary[key] = max(summary.get(key, value), value)
                continue
            if line.startswith(("#stdCellPinNoAp", "#stdCellPinCnt")):
                raise ValueError(f"{path}:{number}: can't read '{line}'")
            if line.startswith("pin_access "):
                match = POINT.match(line)
                if not match:
                    raise ValueError(f"{path}:{number}: can't read '{line}'")
                pin = (match.group(1), match.group(2))
                where = match.group(6) or match.group(5)
                pins.setdefault(pin, []).append(where)
                continue
            if NO_ACCESS.search(line):
                complaints.append(f"{path}:{number}: {line.strip()}")

    missing = [key for key in ("stdCellPinNoAp", "stdCellPinCnt") if key not in summary]
    if missing:
        raise ValueError(f"{path}: no {', '.join('#' + key for key in missing)} line, so pin access did not run or its summary changed")
    if not pins:
        raise ValueError(f"{path}: no pin_access lines, so the POST_DETAIL_ROUTE_TCL hook did not run")
    return summary, pins, complaints


def report(summary, pins, complaints):
    failed = sorted(pin for pin, places in pins.items() if "none" in places)
    off_track = sorted(pin for pin, places in pins.items() if "off_track" in places)
    lines = [
        f"signal pins                    {len(pins)}",
        f"pins with an off-track access  {len(off_track)}",
        f"pins with no access point      {len(failed)}",
        f"router: pins of unique cells   {summary['stdCellPinCnt']}",
        f"router: pins with no access    {summary['stdCellPinNoAp']}",
    ]
    lines += [f"off track: {inst} {pin}" for inst, pin in off_track]
    lines += [f"no access point: {inst} {pin}" for inst, pin in failed]
    lines += complaints
    ok = not failed and summary["stdCellPinNoAp"] == 0 and not complaints
    lines.append("pin_access: PASS" if ok else "pin_access: FAIL")
    return lines, ok


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    args = parser.parse_args()

    # A failed access exits 1, and a log that can't be read exits 2.
    try:
        summary, pins, complaints = read(args.log)
    except (OSError, ValueError) as error:
        print(f"pin_access: can't report: {error}")
        return 2
    lines, ok = report(summary, pins, complaints)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
