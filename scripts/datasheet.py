"""datasheet.py: the datasheet's curves (docs/datasheet-*.png) from the records of a `signoff run` of
signoff/invaric.toml (make datasheet: after make test, from build/signoff/invaric/spec).

    python3 scripts/datasheet.py SPEC_DIR OUT_DIR

Reads only what the run wrote: each bench's printed figures (command.log, values.csv) and the whole
bench's calibration record at tt (whole/tt/cal.dat). Draws:
  datasheet-transfer.png  T(C) at the code each corner's calibration picked (whole bench, extracted)
  datasheet-ksupply.png   K at code 29 against VDD at each corner (ksupply bench, extracted)
  datasheet-powerup.png   power-up to valid at tt, 100 pF on SENS from 0 V (whole bench's record)
  datasheet-mismatch.png  K after calibration on the model, 30 mismatch samples at tt (model bench)
Each picture names its bench and view in its title. A missing record is an error (no picture is
drawn from nothing).
"""
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ss_hot", "ff"]
COLOURS = {"tt": "#1f77b4", "ss": "#d62728", "ss_hot": "#ff7f0e", "ff": "#2ca02c"}


def figures(path):
    """name = value lines of a command bench's log, as floats"""
    if not os.path.exists(path):
        sys.exit("datasheet.py: %s is missing" % path)
    out = {}
    for line in open(path):
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def need(d, k, where):
    if k not in d:
        sys.exit("datasheet.py: %s printed no %s" % (where, k))
    return d[k]


def transfer(spec, out):
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for c in CORNERS:
        f = figures(os.path.join(spec, "whole", c, "command.log"))
        xs = [0, 10, 22, 47, 68, 100]
        ys = [need(f, "t0_us", c)] + [need(f, "t_%03dpf_us" % x, c) for x in xs[1:]]
        ax.plot(xs, ys, "o-", ms=3, color=COLOURS[c],
                label="%s: code %d, K %.4f us/pF" % (c, f["code"], f["k_cal_us_per_pf"]))
    ax.set_xlabel("sensor C (pF), with 3.3 pF of pin stray beside it")
    ax.set_ylabel("period T (us)")
    ax.set_title("T(C) after calibration (whole bench, extracted core)", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet-transfer.png"))
    plt.close(fig)


def ksupply(spec, out):
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    for c in CORNERS:
        f = figures(os.path.join(spec, "ksupply", c, "command.log"))
        ys = [need(f, "k_us_per_pf_%s" % t, c) for t in ("162", "180", "198")]
        ax.plot([1.62, 1.80, 1.98], ys, "o-", ms=3, color=COLOURS[c],
                label="%s: %.3f %% change" % (c, f["k_change_pct"]))
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("K at code 29 (us/pF)")
    ax.set_title("K against supply, before trim (ksupply bench, extracted core)", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="center right")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet-ksupply.png"))
    plt.close(fig)


def powerup(spec, out):
    path = os.path.join(spec, "whole", "tt", "cal.dat")
    if not os.path.exists(path):
        sys.exit("datasheet.py: %s is missing" % path)
    rows = open(path).read().split("\n")
    head = rows[0].split()
    cols = {n: [] for n in head}
    step = 0
    for line in rows[1:]:
        v = line.split()
        if len(v) != len(head):
            continue
        step += 1
        if step % 4:          # every fourth point is plenty for a 0.5 MB picture's resolution
            continue
        for n, x in zip(head, v):
            cols[n].append(float(x))
    t = [x * 1e6 for x in cols["time"]]
    traces = [("vdd", "VDD"), ("sel_sens", "sel_sens"), ("sel_ref", "sel_ref"), ("sel_dum", "sel_dum"),
              ("out", "OUT"), ("valid", "VALID")]
    fig, axes = plt.subplots(len(traces), 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    for ax, (n, label) in zip(axes, traces):
        ax.plot(t, cols[n], lw=0.6, color="#333333")
        ax.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=7)
        ax.set_yticks([])
        ax.set_ylim(-0.2, 2.1)
    axes[-1].set_xlabel("time from the supply's start (us)")
    axes[0].set_title("power-up to VALID at tt, 100 pF on SENS from 0 V (whole bench, extracted core)",
                      fontsize=8)
    fig.tight_layout(h_pad=0.1)
    fig.savefig(os.path.join(out, "datasheet-powerup.png"))
    plt.close(fig)


def mismatch(spec, out):
    path = os.path.join(spec, "values.csv")
    if not os.path.exists(path):
        sys.exit("datasheet.py: %s is missing" % path)
    ks = [float(r["value"]) for r in csv.DictReader(open(path))
          if r["row"] == "model_k_mismatch" and "sample" in r["where"]]
    if len(ks) != 30:
        sys.exit("datasheet.py: values.csv has %d model_k_mismatch samples, 30 expected" % len(ks))
    fig, ax = plt.subplots(figsize=(5.2, 3.0), dpi=100)
    ax.hist(ks, bins=12, color="#1f77b4")
    for x in (1.176, 1.224):
        ax.axvline(x, color="#d62728", lw=1)
    ax.set_xlabel("K after calibration (us/pF); red: the 2 % limits")
    ax.set_ylabel("samples")
    ax.set_title("K under mismatch, 30 fixed seeds at tt (model bench, model)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "datasheet-mismatch.png"))
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, out = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    transfer(spec, out)
    ksupply(spec, out)
    powerup(spec, out)
    mismatch(spec, out)
    print("datasheet.py: four pictures in %s" % out)


if __name__ == "__main__":
    main()
