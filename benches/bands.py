# Ring band figures
import os
import re
import sys

BANDS = 16
BITS = 4
VLOW, VMID, VHIGH = 0.7, 0.85, 1.0
VREACH = 1.1
LINE = re.compile(r"^band\s+(\d+)\s+vctrl\s+([0-9.]+)\s+f_ghz\s+(\S+)(?:\s+duty_pct\s*(\S*))?\s*$")
DRIFT = re.compile(r"^drift\s+band\s+(\d+)\s+from\s+(\d+)\s+vctrl\s+([0-9.]+)\s+f_ghz\s+(\S+)\s+ref_ghz\s+(\S+)\s*$")
NODE = re.compile(r"^p1\s+on\s+(none|\d+)\s+c_ff\s+(\S+)\s+cq_ff\s+(\S+)\s*$")
PLATE = re.compile(r"^sw\s+(\d+)\s+k_re\s+(\S+)\s+k_im\s+(\S+)\s*$")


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


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BandError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BandError(f"{where}: {value} is not finite")
    return value


def read_drift(path):
    # One line for each bank-switch check: the band after the change, the band before,
    # the frequency after the change and the settled reference
    if not os.path.exists(path):
        raise BandError(f"no drift table at {path}")
    checks = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = DRIFT.match(line.strip())
            if not match:
                raise BandError(f"{path}:{line_number}: cannot parse {line.strip()!r}")
            where = f"{path}:{line_number}"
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
    # Signed overlap of each adjacent pair's reaches in code order, over the step at the search level
    result = []
    for band in range(BANDS - 1):
        step = frequency(table, band, VMID) - frequency(table, band + 1, VMID)
        reach = frequency(table, band + 1, VHIGH) - frequency(table, band, VLOW)
        if step > 0:
            result.append(reach / step * 100)
        else:
            result.append(-abs(reach / step * 100) if step else -1e3)
    return result


def gains(table):
    # Gain of each band at the search level from its reach ends, in f per volt
    return [(frequency(table, band, VHIGH) - frequency(table, band, VLOW)) / (VHIGH - VLOW)
            / frequency(table, band, VMID) for band in range(BANDS)]


def figures(table):
    for band in range(BANDS):
        for vctrl in (VLOW, VMID, VHIGH):
            frequency(table, band, vctrl)
    frequency(table, 0, VREACH)
    pairs = overlaps(table)
    slopes = gains(table)
    return {
        "f_low_ghz": frequency(table, BANDS - 1, VLOW),
        "f_high_ghz": frequency(table, 0, VHIGH),
        "overlap_pct": min(pairs),
        "band0_1v1_ghz": frequency(table, 0, VREACH),
        "bank_ratio": frequency(table, 0, VMID) / frequency(table, BANDS - 1, VMID),
        "gain_min_per_v": min(slopes),
        "gain_max_per_v": max(slopes),
        "gain_band0_per_v": slopes[0],
        "gain_band15_per_v": slopes[BANDS - 1],
    }


def read_offcap(path):
    # Capacitance of p1 with every switch off and with each bit on, and each plate's share of p1
    if not os.path.exists(path):
        raise BandError(f"no off-capacitance table at {path}")
    nodes, plates = {}, {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            where = f"{path}:{line_number}"
            text = line.strip()
            node, plate = NODE.match(text), PLATE.match(text)
            if node:
                key = node.group(1) if node.group(1) == "none" else int(node.group(1))
                nodes[key] = complex(number(node.group(2), where), number(node.group(3), where))
            elif plate:
                plates[int(plate.group(1))] = complex(number(plate.group(2), where), number(plate.group(3), where))
            else:
                raise BandError(f"{where}: cannot parse {text!r}")
    return nodes, plates


def offcap(nodes, plates):
    # The plate of bit i sits on its MIM C and a plate capacitance Cp, k = C / (C + Cp) with the
    # switch off. Turning the bit on adds dC = C k, and the off bit adds C (1 - k) = dC (1 - k) / k.
    # Complex values carry the off switch's conductance through the same series network.
    if "none" not in nodes:
        raise BandError("p1 with every switch off is missing")
    base = nodes["none"]
    if not base.real > 0:
        raise BandError(f"p1 with every switch off reads {base.real} fF")
    parts = []
    for bit in range(BITS):
        if bit not in nodes:
            raise BandError(f"p1 with bit {bit} on is missing")
        if bit not in plates:
            raise BandError(f"plate of bit {bit} is missing")
        ratio = plates[bit]
        if not 0 < ratio.real < 1:
            raise BandError(f"plate of bit {bit} reads {ratio.real} of p1")
        parts.append(((nodes[bit] - base) * (1 - ratio) / ratio).real)
    return {"c0_ff": base.real, "offcap_pct": 100 * sum(parts) / base.real, "parts_ff": parts}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "bands.txt"))
        result = figures(table)
        result["switch_drift_pct"] = switch_drift(read_drift(os.path.join(folder, "drift.txt")))
        bank = offcap(*read_offcap(os.path.join(folder, "offcap.txt")))
    except BandError as error:
        print(f"bands: {error}", file=sys.stderr)
        return 1
    for band, gain in enumerate(gains(table)):
        print(f"band {band} gain {gain:.4g} f per volt")
    for bit, part in enumerate(bank["parts_ff"]):
        print(f"bit {bit} off adds {part:.4g} fF to p1")
    result["offcap_pct"] = bank["offcap_pct"]
    result["c0_ff"] = bank["c0_ff"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
