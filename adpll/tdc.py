import math
import random
import re

ODD_NODES = 0b0_1010_1010_1010
STAGES = 13
FULL_SCALE = 4095


class ConverterError(ValueError):
    pass


# DECODE
# Mirrors rtl/tdc_decode.sv; tests/test_tdc.py checks it against the RTL in Icarus.

def decode(sign, ovf, cnt, ph, fl):
    """Signed window code in fine LSB and sub-zone index of one conversion."""
    for name, value, bits in (("sign", sign, 1), ("ovf", ovf, 1), ("cnt", cnt, 5), ("ph", ph, 13), ("fl", fl, 3)):
        if not isinstance(value, int) or not 0 <= value < 2**bits:
            raise ConverterError(f"{name} = {value!r} is not a {bits}-bit value")
    at_rest = ph ^ ODD_NODES
    zeros = sum(1 for node in range(STAGES) if not (at_rest >> node) & 1)
    second_half = (at_rest & 1) and not (at_rest >> 12) & 1
    wrap = not (at_rest & 1) and not (at_rest >> 12) & 1 and zeros != STAGES
    if wrap:
        position = 25
    elif second_half:
        position = 26 - zeros
    else:
        position = zeros
    ones = bin(fl).count("1")
    if wrap:
        fine = 3
    else:
        fine = ones if position % 2 else 3 - ones
    magnitude = FULL_SCALE if ovf else (4 * (26 * cnt + position) + fine) & 0xFFF
    node = position - 13 if position >= 13 else position
    return (-magnitude if sign else magnitude), 4 * node + fine


def bits_from_levels(levels, vdd):
    """Output word from the sampled voltage of each output, split at half the supply."""
    def bit(name):
        if name not in levels or not math.isfinite(levels[name]):
            raise ConverterError(f"no level for {name}")
        return int(levels[name] > vdd / 2)
    word = {"sign": bit("sign"), "ovf": bit("ovf")}
    word["cnt"] = sum(bit(f"cnt{k}") << k for k in range(5))
    word["ph"] = sum(bit(f"ph{k}") << k for k in range(13))
    word["fl"] = sum(bit(f"fl{k}") << k for k in range(3))
    return word


# SWEEP CHECKS

def order_errors(readings):
    """Readings that fall below an earlier reading of a shorter window, as (window, code) pairs."""
    ordered = sorted(readings)
    errors, highest = 0, None
    for _, code in ordered:
        if highest is not None and code < highest:
            errors += 1
        highest = code if highest is None else max(highest, code)
    return errors


def missing_fine(readings):
    """Stages (position 0 to 25) crossed by a sweep in which some fine value never occurs."""
    seen = {}
    for _, code in readings:
        magnitude = abs(code)
        seen.setdefault(magnitude // 4 % 26, set()).add(magnitude % 4)
    if not seen:
        raise ConverterError("no readings")
    codes = sorted(abs(code) for _, code in readings)
    inner = {code // 4 % 26 for code in codes if codes[0] // 4 < code // 4 < codes[-1] // 4}
    return sorted(position for position in inner if seen[position] != {0, 1, 2, 3})


# MISMATCH
# Every transistor of the converter becomes its own instance with its own threshold offset.

DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(nmos_lvt|pmos_lvt)\s+(.*)$", re.I)


def read_subcircuits(text):
    cells, name, body, header = {}, None, [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and name is not None:
            if header:
                cells[name][0].extend(line[1:].split())
            elif body:
                body[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        header = words[0].lower() == ".subckt"
        if header:
            name, body = words[1], []
            cells[name] = (words[2:], body)
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            body.append(line)
    return cells


def flatten(text, top, seed, vt_sigma):
    """Flat copy of subcircuit top with delvtrand drawn from vt_sigma*sqrt(2/nfin) on every transistor."""
    cells = read_subcircuits(text)
    if top not in cells:
        raise ConverterError(f"no subcircuit {top}")
    draw = random.Random(seed)
    lines, count = [], 0

    def expand(cell, prefix, nets, multiplier):
        nonlocal count
        ports, body = cells[cell]
        local = dict(zip(ports, nets))

        def net(name):
            if name in local:
                return local[name]
            return name if name in ("0",) else f"{prefix}{name}"
        for line in body:
            words = line.split()
            kind = words[0][0].upper()
            if kind == "N":
                found = DEVICE.match(line)
                if not found:
                    raise ConverterError(f"unread device line: {line}")
                params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found.group(7)))
                nfin = int(params.get("nfin", "1"))
                m = float(params.get("m", "1")) * multiplier
                params["m"] = f"{m:g}"
                offset = draw.gauss(0.0, vt_sigma * math.sqrt(2.0 / (nfin * m)))
                params["delvtrand"] = f"{offset:.6g}"
                terminals = [net(found.group(i)) for i in range(2, 6)]
                lines.append(f"N{prefix}{found.group(1)} {' '.join(terminals)} {found.group(6)} "
                             + " ".join(f"{k}={v}" for k, v in params.items()))
                count += 1
            elif kind == "C":
                lines.append(f"C{prefix}{words[0]} {net(words[1])} {net(words[2])} {' '.join(words[3:])}")
            elif kind == "X":
                params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
                positional = [w for w in words[1:] if "=" not in w]
                sub = positional[-1]
                if sub not in cells:
                    raise ConverterError(f"no subcircuit {sub} for {words[0]}")
                expand(sub, f"{prefix}{words[0]}_", [net(w) for w in positional[:-1]],
                       multiplier * float(params.get("m", "1")))
            else:
                raise ConverterError(f"unread line in {cell}: {line}")
    ports = cells[top][0]
    expand(top, "", ports, 1.0)
    return f".subckt {top} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n", count
