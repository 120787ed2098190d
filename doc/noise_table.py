import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import noise_factor  # noqa: E402

# Contributions that PSP and r3_cmc print beside each device's total
PARTS = re.compile(r"_(thermal|flicker|idid\w*|igig|igs|igd|ibs|ibd|rgate|rbulk|rwell|rjun\w|rdrain|rsource)$")


def contributions(run, frequency):
    """Share of F - 1 for each noisy device, from one .noise point of the deck that signoff ran."""
    deck = (run / "run.sp").read_text()
    control = f".control\nnoise v(rfout) vs1 lin 1 {frequency} {frequency} 1\nsetplot noise1\nprint all > contributions.txt\n.endc\n"
    (run / "contributions.sp").write_text(re.sub(r"(?s)\.control.*?\.endc\n", control, deck))
    # signoff keeps the start-up file that loads the OSDI models beside its runs
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.resolve().parents[2] / "spice"), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "contributions.sp"], cwd=run, env=environment, capture_output=True, text=True)
    text = (run / "contributions.txt").read_text() if done.returncode == 0 else ""
    values = dict(re.findall(r"(?m)^(onoise_\S+|inoise_spectrum)\s*=\s*(\S+)", text))
    if "inoise_spectrum" not in values:
        sys.exit(f"ngspice gave no noise point in {run}")
    added = noise_factor(float(values.pop("inoise_spectrum"))) - 1
    values.pop("onoise_spectrum", None)
    totals = {name[len("onoise_"):]: float(value) ** 2 for name, value in values.items() if not PARTS.search(name)}
    total = sum(totals.values())
    return added, {name: added * power / total for name, power in totals.items()}


def grouped(shares):
    """Repeated RF cells of one input device are summed under the device."""
    groups = {}
    for name, share in shares.items():
        device = re.sub(r"\.xmin\d+\.", ".xmin.", name)
        device = re.sub(r"^[nr]\.xdut\.(xcore\.)?", "", device).rsplit(".", 1)[0]
        groups[device] = groups.get(device, 0) + share
    return groups


def main():
    run, frequency = Path(sys.argv[1]), float(sys.argv[2])
    added, shares = contributions(run, frequency)
    print(f"NF {10 * math.log10(1 + added):.2f} dB at {frequency / 1e9:g} GHz, F - 1 = {added:.3f}\n")
    print("| Device | Share of F - 1 |\n|---|---|")
    for device, share in sorted(grouped(shares).items(), key=lambda item: -item[1]):
        if share >= 0.005:
            print(f"| {device} | {share:.3f} |")


if __name__ == "__main__":
    main()
