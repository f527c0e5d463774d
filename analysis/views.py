import argparse
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

GENERATOR = "python -m analysis.views record (make views-record)"
KEYS = {"status", "exit", "stdout", "stderr", "files"}


class ViewsError(Exception):
    pass


def build_one(gatil, description, folder):
    """One description built alone into a fresh folder: its exit status, its output and the sha256 of every file."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        run = subprocess.run([str(gatil), "build", "--out", str(folder), str(description)],
                             capture_output=True, text=True)
    except OSError as error:
        raise ViewsError(f"{description}: cannot run {gatil}: {error}")
    if run.returncode not in (0, 1):
        raise ViewsError(f"{description}: {gatil} ended with status {run.returncode}: {run.stderr.strip()}")

    files = {}
    for path in sorted(folder.rglob("*")):
        if path.is_file():
            files[path.relative_to(folder).as_posix()] = hashlib.sha256(path.read_bytes()).hexdigest()
    status = "built" if run.returncode == 0 else "refused"
    if status == "built" and not files:
        raise ViewsError(f"{description}: built with no view written")
    if status == "refused":
        lines = run.stderr.splitlines()
        if not lines or any(not line.startswith("gatil: ") for line in lines):
            raise ViewsError(f"{description}: refused without a message of its own: '{run.stderr}'")
    return {"status": status, "exit": run.returncode, "stdout": run.stdout, "stderr": run.stderr, "files": files}


def build_all(gatil, descriptions, work):
    work = Path(work)
    entries = {}
    for index, description in enumerate(descriptions):
        key = Path(description).as_posix()
        if key in entries:
            raise ViewsError(f"{key}: given twice")
        entries[key] = build_one(gatil, Path(description), work / f"{index:04d}")
    return entries


def load(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise ViewsError(f"{path}: cannot read: {error}")
    except ValueError as error:
        raise ViewsError(f"{path}: garbled: {error}")
    if not isinstance(record, dict) or not isinstance(record.get("descriptions"), dict) \
            or not record["descriptions"]:
        raise ViewsError(f"{path}: garbled: no descriptions")
    for name, entry in record["descriptions"].items():
        if not isinstance(entry, dict) or set(entry) != KEYS or entry["status"] not in ("built", "refused") \
                or not isinstance(entry["files"], dict) \
                or not all(isinstance(digest, str) and len(digest) == 64 for digest in entry["files"].values()):
            raise ViewsError(f"{path}: garbled entry for {name}")
    return record["descriptions"]


def differences(recorded, built):
    found = []
    for name in sorted(set(recorded) | set(built)):
        if name not in built:
            found.append(f"{name}: in the record but not built now")
            continue
        if name not in recorded:
            found.append(f"{name}: built now but not in the record")
            continue
        before, now = recorded[name], built[name]
        for key in ("status", "exit", "stdout", "stderr"):
            if before[key] != now[key]:
                found.append(f"{name}: {key} was {before[key]!r}, is {now[key]!r}")
        for view in sorted(set(before["files"]) | set(now["files"])):
            if view not in now["files"]:
                found.append(f"{name}: {view} is no longer written")
            elif view not in before["files"]:
                found.append(f"{name}: {view} is written but not in the record")
            elif before["files"][view] != now["files"][view]:
                found.append(f"{name}: {view} differs from the record")
    return found


def counts(entries):
    files = sum(len(entry["files"]) for entry in entries.values())
    messages = sum(1 for entry in entries.values() if entry["status"] == "refused")
    return files, messages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.views")
    parser.add_argument("action", choices=("record", "compare"))
    parser.add_argument("--gatil", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--source", help="what the record is made from, such as the commit")
    parser.add_argument("descriptions", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        built = build_all(arguments.gatil, arguments.descriptions, arguments.work)
        files, messages = counts(built)
        if arguments.action == "record":
            record = {"generator": GENERATOR, "source": arguments.source or "", "descriptions": built}
            Path(arguments.record).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
            print(f"views: {len(built)} descriptions, {files} files and {messages} messages recorded "
                  f"in {arguments.record}")
            return 0
        found = differences(load(arguments.record), built)
    except ViewsError as error:
        print(f"views: {error}")
        return 1
    for line in found:
        print(line)
    print(f"views: {len(built)} descriptions, {files} files and {messages} messages compared, "
          f"{len(found)} differences")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
