# Ring band figures
import os
import re
import sys

BANDS = 16
VLOW, VMID, VHIGH = 0.5, 0.85, 1.2
VREACH = 1.1
LINE = re.compile(r"^band\s+(\d+)\s+vctrl\s+([0-9.]+)\s+f_ghz\s+(\S+)(?:\s+duty_pct\s*(\S*))?\s*$")
DRIFT = re.compile(r"^drift\s+band\s+(\d+)\s+from\s+(\d+)\s+vctrl\s+([0-9.]+)\s+f_ghz\s+(\S+)\s+ref_ghz\s+(\S+)\s*$")


class BandError(Exception):
    pass


def read_table(path):
    if not os.path.exists(path):
        raise BandError(f"no band table at {path}")
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LINE.match(line.strip())
            if not match:
                raise BandError(f"{path}:{number}: cannot parse {line.strip()!r}")
            band, vctrl, freq = int(match.group(1)), float(match.group(2)), match.group(3)
            try:
                value = float(freq)
            except ValueError:
                raise BandError(f"{path}:{number}: frequency {freq!r} is not a number") from None
            if value <= 0 or value != value:
                raise BandError(f"{path}:{number}: frequency {value} is not positive")
            table[(band, round(vctrl, 3))] = value
    return table


def positive(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BandError(f"{where}: frequency {text!r} is not a number") from None
    if not value > 0 or value == float("inf"):
        raise BandError(f"{where}: frequency {value} is not positive")
    return value


def read_drift(path):
    # One line for each bank-switch check: the band after the change, the band before,
    # the frequency after the change and the settled reference
    if not os.path.exists(path):
        raise BandError(f"no drift table at {path}")
    checks = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = DRIFT.match(line.strip())
            if not match:
                raise BandError(f"{path}:{number}: cannot parse {line.strip()!r}")
            where = f"{path}:{number}"
            checks.append({
                "band": int(match.group(1)),
                "from": int(match.group(2)),
                "vctrl": float(match.group(3)),
                "f_ghz": positive(match.group(4), where),
                "ref_ghz": positive(match.group(5), where),
            })
    if not checks:
        raise BandError(f"{path} holds no drift check")
    return checks


def switch_drift(checks):
    # Signed change against the settled reference, the largest in size; negative is slow
    if not checks:
        raise BandError("no drift check")
    drifts = [100 * (check["f_ghz"] - check["ref_ghz"]) / check["ref_ghz"] for check in checks]
    return max(drifts, key=abs)


def frequency(table, band, vctrl):
    key = (band, round(vctrl, 3))
    if key not in table:
        raise BandError(f"band {band} at vctrl {vctrl} V is missing")
    return table[key]


def overlaps(table):
    # Signed overlap of each adjacent pair in code order
    result = []
    for band in range(BANDS - 1):
        step = frequency(table, band, VMID) - frequency(table, band + 1, VMID)
        reach = frequency(table, band + 1, VHIGH) - frequency(table, band, VLOW)
        if step > 0:
            result.append(reach / step * 100)
        else:
            result.append(-abs(reach / step * 100) if step else -1e3)
    return result


def figures(table):
    for band in range(BANDS):
        for vctrl in (VLOW, VMID, VHIGH):
            frequency(table, band, vctrl)
    frequency(table, 0, VREACH)
    pairs = overlaps(table)
    return {
        "f_low_ghz": min(frequency(table, band, VLOW) for band in range(BANDS)),
        "f_high_ghz": max(frequency(table, band, VHIGH) for band in range(BANDS)),
        "overlap_pct": min(pairs),
        "band0_1v1_ghz": frequency(table, 0, VREACH),
        "band0_1v2_ghz": frequency(table, 0, VHIGH),
        "band15_0v5_ghz": frequency(table, BANDS - 1, VLOW),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_table(os.path.join(folder, "bands.txt")))
        result["switch_drift_pct"] = switch_drift(read_drift(os.path.join(folder, "drift.txt")))
    except BandError as error:
        print(f"bands: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
