import argparse
import fnmatch
import json
import re
import sys
import tomllib
from pathlib import Path

ACCURACY_CHECKS = ("arcs", "reference", "spec", "rebuilt")
SIGNOFF_CHECKS = ("lock", "liberty", "logic", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
HAND_ROW = "*_hand*"     # spec rows against a hand value, which are no accuracy gate
COUNT_ROWS = ("crossover_cells",)   # spec rows that count cells, unmet while a cell stands named
CELL_NAME = re.compile(r"\bsg13g2_\w+")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")
MEASURED = re.compile(r"\d(\.\d+)?\s*(%|ps|mV)")
CELL_LEFT_OUT = re.compile(r"^([^*/?\[]+)/([^*/?\[]+)/present$")
CORNER_LEFT_OUT = re.compile(r"^([^*/?\[]+)/present$")
MISS_FIELDS = {"cell": ("cell", "corner"), "device": ("device", "length_um", "process"), "k": ("cell", "corner"),
               "k_library": ("corner",)}
K_KINDS = ("k", "k_library")
K_NAME = "iptherm-k"


class PendingError(RuntimeError):
    pass


# READING
def read_text(path):
    data = Path(path).read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise PendingError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{path}: {error}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise PendingError(f"{path}: {error}") from None


def read_rows(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path}: no pending list")
    rows = []
    first = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        key = match.group(1)
        if key in first:
            raise PendingError(f"{path}: line {first[key]} and line {number} both hold {key}; "
                               "a key takes one reason")
        first[key] = number
        rows.append((number, key, match.group(2)))
    return rows


def read_config(path):
    """The configuration with its includes, as one dict of lists."""
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path}: no configuration")
    root = path.parent.parent
    merged = {"bench": [], "fault": [], "spec": [], "corner": []}
    config = read_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise PendingError(f"{path}: include is {includes!r}, not a file name or a list of them")
    sources = [(root / name, read_toml(root / name)) for name in includes] + [(path, config)]
    for source, table in sources:
        for key in merged:
            entries = table.get(key, [])
            if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
                raise PendingError(f"{source}: {key} is not a list of tables ([[{key}]])")
            named = key in ("bench", "corner")
            if named and not all(isinstance(entry.get("name"), str) for entry in entries):
                raise PendingError(f"{source}: a [[{key}]] has no name")
            merged[key] += entries
    merged["name"] = config.get("name", path.stem)
    if not isinstance(merged["name"], str):
        raise PendingError(f"{path}: name is {merged['name']!r}, not a string")
    return merged


def check_misses(path, misses, kind, *others):
    """Misses of one kind, or of the other kinds given, as the runs write them; anything else names its file."""
    if not isinstance(misses, list):
        raise PendingError(f"{path}: misses are not a list")
    for miss in misses:
        if not isinstance(miss, dict) or miss.get("kind") not in (kind, *others):
            raise PendingError(f"{path}: {json.dumps(miss)[:60]} is no {kind} miss")
        absent = [name for name in MISS_FIELDS[miss["kind"]] if name not in miss]
        if absent:
            raise PendingError(f"{path}: a {miss['kind']} miss has no {absent[0]}")
        if kind == "device" and not isinstance(miss["length_um"], (int, float)):
            raise PendingError(f"{path}: length_um {miss['length_um']!r} is not a number")
    return misses


def read_misses(results):
    misses = []
    for path in sorted(Path(results).glob("*/misses.json")):
        misses += check_misses(path, read_json(path), "cell")
    return misses


def collect(results, into):
    """The misses of every corner under results, written as the committed release's record."""
    corners = sorted(path.name for path in Path(results).glob("*") if (path / "misses.json").exists())
    if not corners:
        raise PendingError(f"{results}: no corner with misses.json")
    record = {"corners": corners, "misses": read_misses(results)}
    Path(into).write_text(json.dumps(record, indent=1) + "\n")
    return record


def collect_k(folder, into):
    """The k misses of every nominal fitted under folder, written as the committed k libraries' record."""
    misses, corners = read_k(folder, Path(folder) / "no committed record")
    if not corners:
        raise PendingError(f"{folder}: no k fit")
    Path(into).write_text(json.dumps({"corners": sorted(corners), "misses": misses}, indent=1) + "\n")


def read_release(path, corners_run):
    """Misses and corners of the committed release, for the corners that this build did not run."""
    path = Path(path)
    if not path.exists():
        return [], set()
    record = read_json(path)
    if not isinstance(record, dict) or not isinstance(record.get("corners"), list):
        raise PendingError(f"{path}: no list of corners")
    misses = check_misses(path, record.get("misses"), "cell")
    corners = set(record["corners"]) - set(corners_run)
    return [miss for miss in misses if miss["corner"] in corners], corners


def read_device(folder):
    """Device misses and the processes studied, from build/device/<process>.json."""
    misses, processes = [], set()
    for path in sorted(Path(folder).glob("*.json")):
        data = read_json(path)
        if not isinstance(data, dict) or not isinstance(data.get("process"), str):
            raise PendingError(f"{path}: no process")
        processes.add(data["process"])
        misses += check_misses(path, data.get("misses"), "device")
    return misses, processes


def read_k(folder, committed):
    """Cells left out of a k library, from build/kfactor/<corner>.json, and those of the committed k libraries
    at the corners that this build did not fit; and the corners of either."""
    misses, corners = [], set()
    for path in sorted(Path(folder).glob("*.json")):
        if path.name.startswith("gate_"):
            continue
        data = read_json(path)
        if not isinstance(data, dict) or not isinstance(data.get("corner"), str):
            raise PendingError(f"{path}: no corner")
        corners.add(data["corner"])
        misses += check_misses(path, data.get("misses"), *K_KINDS)
    committed = Path(committed)
    if committed.exists():
        record = read_json(committed)
        if not isinstance(record, dict) or not isinstance(record.get("corners"), list):
            raise PendingError(f"{committed}: no list of corners")
        others = set(record["corners"]) - corners
        misses += [miss for miss in check_misses(committed, record.get("misses"), *K_KINDS)
                   if miss["corner"] in others]
        corners |= others
    return misses, corners


def miss_keys(miss):
    if miss["kind"] == "device":
        return [f"plan:device:{miss['device']}/L{miss['length_um']:g}/{miss['process']}"]
    if miss["kind"] == "k":
        return [f"{K_NAME}:liberty:{miss['cell']}/{miss['corner']}/present"]
    if miss["kind"] == "k_library":
        return [f"{K_NAME}:liberty:{miss['corner']}/present"]
    return [f"iptherm:liberty:{miss['cell']}/{miss['corner']}/present"]


def miss_row_problems(number, key, reason, where, run, misses, measured):
    """A row for a miss must name a place that was run, something that missed there, and its error."""
    problems = []
    if measured and not MEASURED.search(reason):
        problems.append(f"line {number}: {key} gives no measured error")
    if where not in run:
        problems.append(f"line {number}: {key} names {where}, which was not run")
    elif not any(key in miss_keys(m) for m in misses):
        problems.append(f"line {number}: {key} stands, but nothing of it missed")
    return problems


def check(rows, config, misses, corners_run, processes_run=(), others=(), other_corners=None):
    """Problems of a pending list, one line each; an empty list passes.

    others are further configurations, whose rows name the corners in other_corners by configuration name.
    """
    problems = []
    name = config["name"]
    other_corners = other_corners or {}
    benches = {bench["name"] for bench in config["bench"]}
    faults = {fault.get("name") or Path(fault.get("patch", "")).stem for fault in config["fault"]}
    built = {corner["name"] for corner in config["corner"] if corner.get("lib")}
    keys = [key for _, key, _ in rows]

    for number, key, reason in rows:
        parts = key.split(":")
        if parts[0] == "plan" and len(parts) == 3:
            kind, part = parts[1], parts[2]
            if kind == "part":
                configured = [b for b in benches if b == part or b.startswith(part + "_")]
                if configured:
                    problems.append(f"line {number}: {key} stands, but its bench {configured[0]} is configured")
            elif kind == "fault":
                if part in faults:
                    problems.append(f"line {number}: {key} stands, but its [[fault]] is configured")
            elif kind == "corner":
                if part in built:
                    problems.append(f"line {number}: {key} stands, but the corner has a lib")
            elif kind == "device":
                problems += miss_row_problems(number, key, reason, part.rsplit("/", 1)[-1], processes_run,
                                              misses, measured=True)
            else:
                problems.append(f"line {number}: {key} is no part, corner, fault or device key")
        elif len(parts) in (2, 3) and any(fnmatch.fnmatch(c["name"], parts[0]) for c in [config, *others]):
            owner = next(c for c in [config, *others] if fnmatch.fnmatch(c["name"], parts[0]))
            run = corners_run if owner is config else other_corners.get(owner["name"], set())
            check_name = parts[1]
            covered = [c for c in ACCURACY_CHECKS if fnmatch.fnmatch(c, check_name)]
            hand = check_name == "spec" and len(parts) == 3 and fnmatch.fnmatch(parts[2], HAND_ROW) \
                and "*" not in parts[2]
            count = check_name == "spec" and len(parts) == 3 and parts[2] in COUNT_ROWS
            if hand and not MEASURED.search(reason):
                problems.append(f"line {number}: {key} gives no measured figure")
            elif count and not CELL_NAME.search(reason):
                problems.append(f"line {number}: {key} names no cell that is unmet")
            elif covered and not hand and not count:
                problems.append(f"line {number}: {key} is an accuracy row ({covered[0]}); "
                                "it can never stand on the list")
            elif check_name not in SIGNOFF_CHECKS:
                problems.append(f"line {number}: {key} names no check of signoff")
            elif check_name == "liberty" and len(parts) == 3 and CELL_LEFT_OUT.match(parts[2]):
                # a cell left out at a corner; wildcard rows stand for parts not built yet
                corner = CELL_LEFT_OUT.match(parts[2]).group(2)
                measured = any(key in miss_keys(m) and "error" in m for m in misses)
                problems += miss_row_problems(number, key, reason, corner, run, misses, measured)
            elif check_name == "liberty" and len(parts) == 3 and CORNER_LEFT_OUT.match(parts[2]):
                corner = CORNER_LEFT_OUT.match(parts[2]).group(1)
                problems += miss_row_problems(number, key, reason, corner, run, misses, measured=False)
        else:
            problems.append(f"line {number}: {key} is not a key of this project")

    for miss in misses:
        wanted = miss_keys(miss)
        if not any(fnmatch.fnmatch(w, key) for w in wanted for key in keys):
            problems.append(f"miss not listed: {wanted[0]}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iptherm.pending")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/iptherm.toml")
    parser.add_argument("--k-config", default="signoff/iptherm-k.toml")
    parser.add_argument("--kfactor", default="build/kfactor")
    parser.add_argument("--k-release", default="lib/k_misses.json", help="the committed k libraries' misses")
    parser.add_argument("--results", default="build/results")
    parser.add_argument("--device", default="build/device")
    parser.add_argument("--release", default="lib/misses.json", help="the committed release's misses")
    parser.add_argument("--collect-k", action="store_true",
                        help="write the k misses under --kfactor to --k-release, then check")
    parser.add_argument("--collect", action="store_true",
                        help="write the misses under --results to --release, then check")
    args = parser.parse_args(argv)
    try:
        if args.collect:
            collect(args.results, args.release)
        if args.collect_k:
            collect_k(args.kfactor, args.k_release)
        rows = read_rows(args.pending)
        config = read_config(args.config)
        misses = read_misses(args.results)
        corners = {path.name for path in Path(args.results).glob("*") if path.is_dir()}
        released, release_corners = read_release(args.release, corners)
        misses += released
        corners |= release_corners
        device_misses, processes = read_device(args.device)
        misses += device_misses
        k_config = read_config(args.k_config)
        k_misses, k_corners = read_k(args.kfactor, args.k_release)
        misses += k_misses
        problems = check(rows, config, misses, corners, processes, [k_config], {k_config["name"]: k_corners})
    except (PendingError, tomllib.TOMLDecodeError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"pending: {problem}")
    print(f"pending: {len(rows)} rows, {len(misses)} misses, "
          f"{'clean' if not problems else str(len(problems)) + ' problems'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
