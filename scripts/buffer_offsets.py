"""Edge and duty shifts of nqc_output_buffer for a gate offset on each device in turn, scaled by the
kit's mismatch sigma: buffer_offsets.py RUN_DECK FOLDER [--cell SPICE] [--common-mode VOLTS] [--phase DEG] [-j N].
RUN_DECK is the run.sp of any buffer bench run of signoff sim at the corner wanted. Rise is the rising
output edge with sel 0, fall the falling one with sel 1, each per 10 mV (1% for a resistor) and per sigma;
sigma is in mV, or in % for a resistor."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess

OFFSET = 0.01
RESISTOR_STEP = 0.01
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e-?\d+)?)$", re.MULTILINE)


def sigma(kind, w, l):
    """Threshold sigma in V (resistance sigma as a fraction for res_high_po), from the kit's mismatch terms."""
    if kind == "res":
        return 2.06e-2 / math.sqrt(w * l)
    if kind == "pfet":
        return 5.856e-3 / math.sqrt(w * l)
    # the nfet's mismatch term carries the same length, width and area factors as its corner shift
    return (3.356e-3 / math.sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
            * (0.001 * 56 / (w * l) + 0.999))


def devices(lines):
    found = []
    for line in lines:
        fields = line.split()
        kind = next((k for k in ("nfet", "pfet", "res_high_po") if k in line), None)
        if not fields or not fields[0].upper().startswith("X") or kind is None:
            continue
        w = float(re.search(r"\bw=([\d.]+)", line).group(1))
        l = float(re.search(r"\bl=([\d.]+)", line).group(1))
        found.append((fields[0], "res" if kind == "res_high_po" else kind, w, l))
    return found


def perturbed(lines, name):
    out = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != name:
            out.append(line)
        elif "res_high_po" in line:
            out.append(re.sub(r"\bl=([\d.]+)", lambda m: f"l={float(m.group(1)) * (1 + RESISTOR_STEP):.6g}", line))
        else:
            gate = fields[2]
            fields[2] = gate + "_offset"
            out.append(" ".join(fields))
            out.append(f"Voffset_{name} {gate}_offset {gate} {OFFSET}")
    return out


def deck(run_deck, common_mode, phase):
    text = open(run_deck).read()
    text = re.sub(r"\.param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0", text)
    text = text.replace(".include cells.spice", ".include cell.spice")
    if common_mode:
        # the divider's injection puts a second harmonic on both tank nodes alike
        for port in ("inp", "inn"):
            node = f"{port[:2]}_{port[2]}_drive"
            text = re.sub(rf"^V{port} {node} 0 (.*)$",
                          rf"V{port} {node}_sine 0 \1\nV{port}_cm {node} {node}_sine sin(0 {common_mode} 4g 0 0 {phase})",
                          text, flags=re.MULTILINE)
    return text


def simulate(folder, text, lines):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "cell.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_deck")
    parser.add_argument("folder")
    parser.add_argument("--cell", default="spice/nqc_output_buffer.spice")
    parser.add_argument("--common-mode", type=float, default=0.0)
    parser.add_argument("--phase", type=float, default=0.0)
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args()

    lines = open(args.cell).read().splitlines()
    text = deck(os.path.abspath(args.run_deck), args.common_mode, args.phase)
    cases = {"nominal": lines}
    for name, _, _, _ in devices(lines):
        cases[name] = perturbed(lines, name)
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        jobs = {name: pool.submit(simulate, os.path.join(args.folder, name), text, body)
                for name, body in cases.items()}
        results = {name: job.result() for name, job in jobs.items()}

    nominal = results["nominal"]
    print("nominal " + " ".join(f"{k}={v:.4g}" for k, v in nominal.items()))
    rows = []
    for name, kind, w, l in devices(lines):
        shifted = results[name]
        spread = sigma(kind, w, l)
        scale = spread / (RESISTOR_STEP if kind == "res" else OFFSET)
        rise = shifted["delay_sel0_ps"] - nominal["delay_sel0_ps"]
        fall = shifted["delay_sel1_ps"] - nominal["delay_sel1_ps"]
        duty = shifted["duty_sel0_pct"] - nominal["duty_sel0_pct"]
        rows.append((name, w, l, spread * (100 if kind == "res" else 1000), rise, fall, duty,
                     rise * scale, fall * scale, duty * scale))
    rows.sort(key=lambda row: -abs(row[7]))

    print(f"{'device':8} {'w':>6} {'l':>5} {'sigma':>6} {'rise':>7} {'fall':>7} {'duty':>7} "
          f"{'rise_s':>7} {'fall_s':>7} {'duty_s':>7}")
    for row in rows:
        print(f"{row[0]:8} {row[1]:6.2f} {row[2]:5.2f} {row[3]:6.2f} " + " ".join(f"{x:7.3f}" for x in row[4:]))
    totals = [math.sqrt(sum(row[k] ** 2 for row in rows)) for k in (7, 8, 9)]
    print(f"root sum of squares: rise {totals[0]:.2f} ps, fall {totals[1]:.2f} ps, duty {totals[2]:.2f} %")


if __name__ == "__main__":
    main()
