import datetime
import multiprocessing
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from trawlib.characterize import config as config_module
from trawlib.characterize.config import ConfigError
from trawlib.checks.consumers import READ_SCRIPT, opensta
from trawlib.checks.pending import pending_keys
from trawlib.liberty import LibertyError, round_trip
from trawlib.reporting import commit, write_report

PENDING_KEY = "miss:outside:"
SYNTAX_EXIT = "sta exited with 1:"


class OutsideError(ValueError):
    pass


class Refused(OutsideError):
    pass


@dataclass(frozen=True)
class Folder:
    name: str
    # the path as the config writes it, with its variables
    written: str
    patterns: tuple


@dataclass(frozen=True)
class Config:
    path: Path
    folders: tuple
    ci: tuple


@dataclass(frozen=True)
class Outcome:
    """What became of one file: equal, refused (by both), read (by OpenSTA only), unreadable or crash."""

    kind: str
    trawlib: str = ""
    opensta: str = ""


def expand(text):
    """The text with its variables from the environment, and None; or None and why not."""
    try:
        return config_module.expand(text), None
    except ConfigError as error:
        return None, str(error)


# config

def load(path):
    path = Path(path)
    if not path.is_file():
        raise OutsideError(f"{path}: no such config")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise OutsideError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"folder", "ci"})
    if unknown:
        raise OutsideError(f"{path}: unknown keys {unknown}")

    entries = data.get("folder")
    if not isinstance(entries, list) or not entries:
        raise OutsideError(f"{path}: needs one or more [[folder]] tables")
    folders = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: folder {number}"
        if not isinstance(entry, dict) or set(entry) != {"name", "path", "patterns"}:
            raise OutsideError(f"{where} needs exactly name, path and patterns")
        name, written, patterns = entry["name"], entry["path"], entry["patterns"]
        if not (isinstance(name, str) and name.strip() and isinstance(written, str) and written.strip()):
            raise OutsideError(f"{where}: name and path must be words")
        if not isinstance(patterns, list) or not patterns:
            raise OutsideError(f"{where}: patterns must be a list of one or more glob patterns")
        for pattern in patterns:
            if not isinstance(pattern, str) or not pattern.strip() or Path(pattern).is_absolute():
                raise OutsideError(f"{where}: {pattern!r} is not a glob pattern inside the folder")
        if any(folder.name == name for folder in folders):
            raise OutsideError(f"{where}: the name {name} is taken")
        folders.append(Folder(name, written, tuple(patterns)))

    ci = data.get("ci", {})
    if not isinstance(ci, dict) or set(ci) - {"files"}:
        raise OutsideError(f"{path}: [ci] holds only files")
    files = ci.get("files", [])
    if not isinstance(files, list) or not all(isinstance(file, str) and file.strip() for file in files):
        raise OutsideError(f"{path}: ci.files must be a list of paths")
    return Config(path, tuple(folders), tuple(files))


def folder_files(folder):
    """The sorted files that a folder holds, or None and why it is absent."""
    text, unset = expand(folder.written)
    if unset:
        return None, f"absent: {unset}"
    path = Path(text)
    if not path.is_dir():
        return None, "absent"
    found = set()
    for pattern in folder.patterns:
        found.update(item for item in path.glob(pattern) if not item.is_dir())
    return sorted(found), None


def pending_files(path):
    """The file names that the pending list holds under miss:outside:."""
    return {
        key[len(PENDING_KEY):] for key in pending_keys(path, OutsideError)
        if key.startswith(PENDING_KEY) and key != PENDING_KEY + "*"
    }


# one file, in a worker

def trial(path):
    """The round trip of one file alone."""
    try:
        _, found = round_trip(path)
    except LibertyError as error:
        return Outcome("refused", str(error))
    # a truncated gzip stream ends in EOFError
    except (OSError, EOFError) as error:
        return Outcome("unreadable", f"{path}: {error}")
    except Exception as error:
        return Outcome("crash", f"{path}: {type(error).__name__}: {error}")
    if found is not None:
        return Outcome("refused", f"{path}: the round trip differs: {found}")
    return Outcome("equal")


def judge(path):
    """The round trip, and OpenSTA's read of a file that fails it."""
    outcome = trial(path)
    if outcome.kind != "refused":
        return outcome
    try:
        output = opensta(READ_SCRIPT, {"LIBERTY": str(path)}, Refused)
    except Refused as error:
        text = str(error)
        # sta exits 1 on a syntax error; any other failure means it did not run
        if not text.startswith(SYNTAX_EXIT):
            return Outcome("crash", outcome.trawlib, f"OpenSTA did not run: {text}")
        return Outcome("refused", outcome.trawlib, _last_line(text[len(SYNTAX_EXIT):]))
    except Exception as error:
        return Outcome("crash", outcome.trawlib, f"OpenSTA did not run: {type(error).__name__}: {error}")
    return Outcome("read", outcome.trawlib, _last_line(output))


def _last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "(no output)"


def run(files, jobs, work):
    """Outcomes of the files in their order, from a pool of at most `jobs` processes."""
    with multiprocessing.Pool(max(1, min(jobs, len(files)))) as pool:
        return dict(zip(files, pool.imap(work, files)))


# the fixed CI list

def round_trip_ci(config_path, jobs=1):
    """Round trip of the config's CI list; the number of files, or OutsideError naming every problem."""
    config = load(config_path)
    if not config.ci:
        raise OutsideError(f"{config.path}: no CI list")
    problems, paths = [], []
    for folder in config.folders:
        listed = [file for file in config.ci if file.startswith(folder.written.rstrip("/") + "/")]
        if len(listed) != 1:
            problems.append(f"the CI list needs one file of folder {folder.name}, it has {len(listed)}")
    for written in config.ci:
        text, unset = expand(written)
        if unset:
            problems.append(unset)
        elif not Path(text).is_file():
            problems.append(f"{text}: listed file is missing")
        else:
            paths.append(Path(text))
    if paths:
        for path, outcome in run(paths, jobs, trial).items():
            if outcome.kind != "equal":
                problems.append(outcome.trawlib)
    if problems:
        raise OutsideError("\n  ".join(["the CI list fails:", *problems]))
    return len(paths)


# the whole set

def command_text(args):
    text = f"trawlib check outside {args.config} -j {args.jobs}"
    if args.pending != "signoff/pending":
        text += f" --pending {args.pending}"
    if args.report:
        text += f" --report {args.report}"
    return text


def run_line(command):
    state = commit()
    if state.endswith("-dirty"):
        where = f"on the work tree of commit {state[:-len('-dirty')]} plus uncommitted changes"
    elif state.startswith("unknown"):
        where = "outside a git work tree"
    else:
        where = f"at commit {state}"
    return f"Made by `{command}` on {datetime.date.today().isoformat()} {where}."


def _cell(text, path):
    return text.replace(str(path), path.name).replace("|", "\\|")


def report_text(command, config, pending_path, pending, found, outcomes, problems, seconds, jobs):
    lines = [
        "# Liberty files of other kits",
        "",
        run_line(command),
        "",
        f"Every Liberty file that the folders of `{config.path}` hold is parsed, written and parsed again, "
        "and the two trees must be equal. A file that fails the round trip is read by OpenSTA "
        "(`sta/read_liberty.tcl`). When OpenSTA refuses it too, it is refused by both and passes. "
        f"When OpenSTA reads it, it must stand in `{pending_path}` as `miss:outside:` and its file name.",
        "",
        "| Folder | Path | Files | Equal | Refused by both | trawlib only, pending | Failed |",
        "|---|---|---:|---:|---:|---:|---:|",
    ]
    totals = [0] * 5
    for folder in config.folders:
        paths, absent = found[folder.name]
        if paths is None:
            lines.append(f"| {folder.name} | `{folder.written}` | {absent} | | | | |")
            continue
        kinds = [outcomes[path].kind for path in paths]
        counts = [
            len(kinds), kinds.count("equal"), kinds.count("refused"),
            sum(1 for path in paths if outcomes[path].kind == "read" and path.name in pending),
        ]
        counts.append(counts[0] - sum(counts[1:]))
        totals = [total + count for total, count in zip(totals, counts)]
        lines.append(f"| {folder.name} | `{folder.written}` | " + " | ".join(map(str, counts)) + " |")
    lines.append("| all | | " + " | ".join(map(str, totals)) + " |")

    verdict = "The check fails." if problems else "The check passes."
    lines += ["", f"{totals[0]} files in {seconds:.1f} s wall time with -j {jobs}. {verdict}"]

    refused = [
        (folder.name, path) for folder in config.folders for path in (found[folder.name][0] or [])
        if outcomes[path].kind != "equal"
    ]
    if refused:
        lines += ["", "## Refused files", "", "| File | Folder | trawlib | OpenSTA |", "|---|---|---|---|"]
        for name, path in refused:
            outcome = outcomes[path]
            lines.append(
                f"| {path.name} | {name} | {_cell(outcome.trawlib, path)} | {_cell(outcome.opensta, path) or '-'} |"
            )
    if problems:
        lines += ["", "## Failures", ""] + [f"- {problem}" for problem in problems]
    return "\n".join(lines) + "\n"


def main(args):
    started = time.monotonic()
    try:
        config = load(args.config)
        pending = pending_files(args.pending)
        if shutil.which("sta") is None:
            raise OutsideError("sta is not on PATH")
        if not READ_SCRIPT.is_file():
            raise OutsideError(f"{READ_SCRIPT}: no such script")
    except OutsideError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    found = {folder.name: folder_files(folder) for folder in config.folders}
    files = sorted({path for paths, _ in found.values() for path in paths or []})
    if not files:
        print(f"error: the folders of {config.path} hold no Liberty file on this machine", file=sys.stderr)
        return 1
    outcomes = run(files, args.jobs, judge)
    seconds = time.monotonic() - started

    problems = []
    for path, outcome in outcomes.items():
        if outcome.kind == "read" and path.name not in pending:
            problems.append(
                f"{outcome.trawlib}; OpenSTA reads the file ({outcome.opensta}), "
                f"so fix the parser or list {PENDING_KEY}{path.name}"
            )
        elif outcome.kind in ("unreadable", "crash"):
            problems.append(" ".join(filter(None, (outcome.trawlib, outcome.opensta))))
    failing = {path.name for path, outcome in outcomes.items() if outcome.kind == "read"}
    for name in sorted(pending - failing):
        problems.append(f"pending row {PENDING_KEY}{name} names no file that fails: remove it")

    for folder in config.folders:
        paths, absent = found[folder.name]
        if paths is None:
            print(f"{folder.name}: {absent}")
            continue
        kinds = [outcomes[path].kind for path in paths]
        print(
            f"{folder.name}: {len(paths)} {'file' if len(paths) == 1 else 'files'}, {kinds.count('equal')} equal, "
            f"{kinds.count('refused')} refused by both, {kinds.count('read')} refused by trawlib only"
        )
    print(f"read {len(files)} files in {seconds:.1f} s with -j {args.jobs}")
    for problem in problems:
        print(f"fail: {problem}")

    if args.report:
        text = report_text(
            command_text(args), config, args.pending, pending, found, outcomes, problems, seconds, args.jobs
        )
        write_report(args.report, text)
    return 1 if problems else 0
