"""The row template study: each candidate library built in a copy of the project and run through signoff."""

import argparse
import csv
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CANDIDATES = ROOT / "study" / "row_template"
WORK = ROOT / "build" / "study"
CHECKS = "drc,abutment,lvs,pex,lef,original,spec"
KIT_CELLS = ("inv_1", "buf_2", "nand2_1", "nor2_1")


class StudyError(RuntimeError):
    pass


def run(command, folder):
    process = subprocess.run(command, cwd=folder, shell=True, capture_output=True, text=True)
    (folder / "study.log").open("a").write(f"$ {command}\n{process.stdout}{process.stderr}\n")
    return process


def prepare(name, work=WORK, root=ROOT):
    """A copy of the project's sources in work/name with the candidate's patch applied."""
    patch = root / "study" / "row_template" / f"{name}.patch"
    if not patch.exists():
        raise StudyError(f"no candidate {patch}")
    folder = work / name
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(root, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    (folder / "build").mkdir()
    (folder / "build" / "venv").symlink_to(root / "build" / "venv")
    if patch.read_text().strip() and run(f"patch -p1 -F0 -s < {patch}", folder).returncode:
        raise StudyError(f"{patch} does not apply (see {folder / 'study.log'})")
    return folder


def build(folder):
    steps = ["python3 -m elkora.build", "cp -r build/views/. views/", "signoff extract signoff/elkora.toml",
             f"signoff run signoff/elkora.toml --only {CHECKS}", "signoff run signoff/elkora_corners.toml --only spec"]
    for step in steps:
        process = run(step, folder)
        if process.returncode and not step.startswith("signoff run"):
            raise StudyError(f"{folder.name}: {step} failed (see {folder / 'study.log'})")


def report(path):
    if not path.exists():
        raise StudyError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError:
        raise StudyError(f"{path} is garbled") from None


def verdicts(found):
    """{check: status} and {spec row: status} of one signoff report."""
    checks = {name: check["status"] for name, check in found.get("checks", {}).items()}
    rows = {item["name"]: item["status"] for item in found.get("checks", {}).get("spec", {}).get("items", [])}
    if not rows:
        raise StudyError("the report holds no spec rows")
    return checks, rows


def values(path):
    """{(row, where): value} of signoff's spec/values.csv."""
    if not path.exists():
        raise StudyError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        for number, line in enumerate(csv.DictReader(handle), 2):
            try:
                found[line["row"], line["where"]] = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path} line {number} does not parse") from None
    return found


def kit_rows(rows):
    return {name for name in rows if name.split("_")[0] + "_" + name.split("_")[1] in KIT_CELLS}


def compare(today, candidate):
    """Kit rows met by the candidate, and every row that today meets and the candidate does not."""
    met = sorted(name for name in kit_rows(candidate) if candidate[name] == "pass")
    lost = sorted(name for name, status in today.items() if status == "pass" and candidate.get(name) != "pass")
    return met, lost


def summary(name, work=WORK):
    folder = work / name
    checks, rows = verdicts(report(folder / "build" / "signoff" / "elkora" / "report.json"))
    _, corner_rows = verdicts(report(folder / "build" / "signoff" / "elkora_corners" / "report.json"))
    figures = values(folder / "build" / "signoff" / "elkora" / "spec" / "values.csv")
    figures.update(values(folder / "build" / "signoff" / "elkora_corners" / "spec" / "values.csv"))
    return {"checks": checks, "rows": rows, "corner_rows": corner_rows,
            "figures": {f"{row}@{where}": value for (row, where), value in figures.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.study")
    parser.add_argument("candidates", nargs="+", help="names of study/row_template/NAME.patch, today first")
    arguments = parser.parse_args(argv)
    try:
        found = {}
        for name in arguments.candidates:
            folder = prepare(name)
            build(folder)
            found[name] = summary(name)
            (folder / "summary.json").write_text(json.dumps(found[name], indent=1) + "\n")
        today = found[arguments.candidates[0]]
        for name, entry in found.items():
            met, lost = compare({**today["rows"], **today["corner_rows"]}, {**entry["rows"], **entry["corner_rows"]})
            failed = sorted(check for check, status in entry["checks"].items() if status not in ("pass", "open"))
            print(f"{name}: {len(met)} kit rows met; lost {', '.join(lost) or 'none'}; "
                  f"checks failed {', '.join(failed) or 'none'}")
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
