#!/usr/bin/env python3
import re
import sys
from pathlib import Path




def main(summary, runs, record):
    from adpll import tdc
    lines = ["Converter sweep", "===============", "",
             "Made by ``make tdc-sweep``, which runs ``TDC_SWEEP=full signoff sim signoff/adpll.toml tdc --corner tt``.",
             "Every figure comes from the schematic, one transient a seed with a conversion every 1.6 ns.", ""]
    text = Path(summary).read_text() if Path(summary).exists() else "no summary log"
    lines += ["Summary", "-------", "", "::", ""] + [f"   {line}" for line in text.splitlines()] + [""]
    folders = sorted(Path(runs).glob("*")) if Path(runs).exists() else []
    if not folders:
        lines += ["No run folder was found, so the sweep did not run.", ""]
    for folder in folders:
        log = folder / "command.log"
        title = f"Run {folder.name}"
        lines += [title, "-" * len(title), ""]
        if not log.exists():
            lines += ["No command log.", ""]
            continue
        sweeps = {}
        for line in log.read_text().splitlines():
            found = re.match(r"(sweep|seed (\d+)) ([-\d.]+) ps (-?\d+)$", line)
            if found:
                sweeps.setdefault(found.group(2) or "nominal", []).append((float(found.group(3)), int(found.group(4))))
            elif "error" in line.lower() or "failed" in line.lower():
                lines.append(f"- {line}")
        lines.append("")
        lines += ["=========  ========  ============  ===========================", 
                  "Devices    Windows   Order errors  Stages missing a fine value",
                  "=========  ========  ============  ==========================="]
        for name, readings in sweeps.items():
            missing = " ".join(str(stage) for stage in tdc.missing_fine(readings)) or "none"
            lines.append(f"{name:<9}  {len(readings):<8}  {tdc.order_errors(readings):<12}  {missing}")
        lines += ["=========  ========  ============  ===========================", ""]
    Path(record).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.path.insert(0, str(Path.cwd()))
    main(*sys.argv[1:4])
