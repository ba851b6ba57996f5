import io
import json
import math
import os
import shlex
import subprocess
import sys
from datetime import datetime, timezone

from .engine import write_atomic
from .kit import PROJECT

DPI = 90
FIGURE_SIZE = (5.0, 3.5)


class ReportError(RuntimeError):
    pass


def describe(error):
    if isinstance(error, KeyError):
        return f"no entry {error.args[0]!r}"
    return " ".join(str(error).split())


# READING A RESULT
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where} is {value!r}, not a finite number")
    return float(value)


def text(value, where):
    if not isinstance(value, str):
        raise ValueError(f"{where} is {value!r}, not text")
    return value


def mapping(value, where, least=0):
    if not isinstance(value, dict) or len(value) < least:
        raise ValueError(f"{where} is not a mapping" + (" of one or more entries" if least else ""))
    return value


def optional(value, where):
    return None if value is None else number(value, where)


def numbers(values, where, size=None):
    if not isinstance(values, list):
        raise ValueError(f"{where} is not a list")
    if size is not None and len(values) != size:
        raise ValueError(f"{where} holds {len(values)} values, not {size}")
    return [number(value, where) for value in values]


def read_json(path, parse, name, command, again):
    """parse(data) of the result at path, with a ReportError of one line for a file that is missing or damaged."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReportError(f"no {name} result {path}; run {command} first") from None
    except OSError as error:
        raise ReportError(f"cannot read {path} ({describe(error)})") from None
    try:
        data = json.loads(text)
    except ValueError as error:
        raise ReportError(f"{path} is not JSON ({describe(error)}); {again}") from None
    try:
        return parse(data)
    except (KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
        raise ReportError(f"{path} is not a whole {name} result ({describe(error)}); {again}") from None


# FORMATTING
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def png(figure):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    return buffer.getvalue()


# OUTPUT
def git(*words):
    try:
        answer = subprocess.run(["git", *words], cwd=PROJECT, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return None
    return answer.stdout.strip() if answer.returncode == 0 else None


def default_run(program, argv):
    words = sys.argv[1:] if argv is None else list(argv)
    command = " ".join([program, shlex.join(words)]).strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changes = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    return f"{command} at commit {commit}{changes} on {date}"


def write_bytes(path, data):
    """Through a temporary name, as write_atomic does for text."""
    temporary = path.with_name(f".{path.name}.part")
    temporary.write_bytes(data)
    os.replace(temporary, path)


def write_files(out, name, plots, text):
    """The plots into out/name and the text as out/name.md, which is written last."""
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    for plot, data in plots.items():
        write_bytes(folder / plot, data)
    write_atomic(out / f"{name}.md", text)
    return out / f"{name}.md"


def publish(write, out):
    """Runs write(), which makes the report and returns its path, and prints that path.

    A ReportError or OSError is printed in one line instead, and None is returned.
    """
    try:
        path = write()
    except ReportError as error:
        print(f"iptherm: {error}", file=sys.stderr)
        return None
    except OSError as error:
        print(f"iptherm: cannot write the report in {out} ({describe(error)})", file=sys.stderr)
        return None
    print(path)
    return path
