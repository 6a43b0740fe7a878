#!/usr/bin/env python3
# Pool figures and plain ngspice runs of a benchmark build
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

COUNTS = ["workers", "worker_starts", "jobs", "model_loads", "simulated", "cached", "from_memory", "handed"]
SECONDS = ["busy_seconds", "wall_seconds"]
BY_WORKER = {"model_loads_by_worker": "model_loads", "worker_starts_by_worker": "worker_starts"}
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def progress(text):
    print(f"bench: {text}", flush=True)


def read_stats(path):
    if not path.is_file():
        raise BenchError(f"{path}: missing; the run wrote no pool figures")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"{where}: not a JSON object ({error.msg})") from None
        if not isinstance(record, dict):
            raise BenchError(f"{where}: not a JSON object")
        if not isinstance(record.get("label"), str) or not record["label"]:
            raise BenchError(f"{where}: label is missing or not a string")
        for field in COUNTS:
            value = record.get(field)
            if type(value) is not int or value < 0:
                raise BenchError(f"{where}: {field} is missing or not a count")
        for field in SECONDS:
            value = record.get(field)
            if type(value) not in (int, float) or not math.isfinite(value) or value < 0:
                raise BenchError(f"{where}: {field} is missing or not a number of seconds")
        if record["handed"] > record["from_memory"]:
            raise BenchError(f"{where}: handed is {record['handed']}, more than from_memory {record['from_memory']}")

        # Model loads by process and by worker slot, and worker starts by slot, each adding up to its total
        by_process = record.get("model_loads_by_process")
        if not isinstance(by_process, dict) or not all(
                isinstance(name, str) and name and type(value) is int and value >= 0
                for name, value in by_process.items()):
            raise BenchError(f"{where}: model_loads_by_process is missing or not counts by process")
        if sum(by_process.values()) != record["model_loads"]:
            raise BenchError(f"{where}: model_loads_by_process adds up to {sum(by_process.values())}, "
                             f"not model_loads {record['model_loads']}")
        for field, total in BY_WORKER.items():
            values = record.get(field)
            if not isinstance(values, list) or not all(type(value) is int and value >= 0 for value in values):
                raise BenchError(f"{where}: {field} is missing or not a list of counts")
            if len(values) != record["workers"]:
                raise BenchError(f"{where}: {field} holds {len(values)} workers, not {record['workers']}")
            if sum(values) != record[total]:
                raise BenchError(f"{where}: {field} adds up to {sum(values)}, not {total} {record[total]}")
        records.append(record)
    if not records:
        raise BenchError(f"{path}: holds no pool run")
    return records


def use(busy, wall, workers):
    capacity = wall * workers
    return f"{100 * busy / capacity:.1f}" if capacity > 0 else "-"


def print_stats(records):
    total = {field: sum(record[field] for record in records) for field in COUNTS + SECONDS}
    capacity = sum(record["wall_seconds"] * record["workers"] for record in records)
    if capacity <= 0:
        raise BenchError("the pool runs report no wall time; worker use is undefined")

    # Table of pool runs
    width = max(len("total"), *(len(record["label"]) for record in records))
    header = ["jobs", "simulated", "cached", "memory", "loads", "starts", "busy s", "wall s", "use %"]
    print(f"{'pool run':<{width}}  " + "  ".join(f"{name:>9}" for name in header))
    rows = [(record["label"], record, use(record["busy_seconds"], record["wall_seconds"], record["workers"]))
            for record in records]
    rows.append(("total", total, f"{100 * total['busy_seconds'] / capacity:.1f}"))
    for label, figures, share in rows:
        cells = [figures["jobs"], figures["simulated"], figures["cached"], figures["from_memory"],
                 figures["model_loads"], figures["worker_starts"], f"{figures['busy_seconds']:.1f}",
                 f"{figures['wall_seconds']:.1f}", share]
        print(f"{label:<{width}}  " + "  ".join(f"{cell:>9}" for cell in cells))

    # Model loads by process and by worker slot, as loads over starts
    by_process = {}
    for record in records:
        for name, value in record["model_loads_by_process"].items():
            by_process[name] = by_process.get(name, 0) + value
    total["model_loads_by_process"] = by_process
    print()
    print(f"{'pool run':<{width}}  {'loads by process':<20}  loads/starts by worker")
    for record in records:
        processes = ", ".join(f"{name} {value}" for name, value in sorted(record["model_loads_by_process"].items()))
        workers = " ".join(f"{loads}/{starts}" for loads, starts in
                           zip(record["model_loads_by_worker"], record["worker_starts_by_worker"]))
        print(f"{record['label']:<{width}}  {processes or '-':<20}  {workers}")
    return total, 100 * total["busy_seconds"] / capacity, len(records)


def loads_text(total):
    processes = ", ".join(f"{name} {value}" for name, value in sorted(total["model_loads_by_process"].items()))
    per_start = total["model_loads"] / total["worker_starts"] if total["worker_starts"] else 0
    return (f"{total['model_loads']} in {total['worker_starts']} worker starts ({processes or 'none'}), "
            f"{per_start:.2f} a worker start")


def read_entry(path):
    try:
        entry = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path}: garbled cache entry ({error})") from None
    if not isinstance(entry, dict) or entry.get("key") != path.stem:
        raise BenchError(f"{path}: cache entry does not hold the key of its file name")
    state = entry.get("state")
    if not isinstance(state, dict):
        raise BenchError(f"{path}: cache entry holds no run state")
    for field in ["deck", "process", "analysis", "ngspice", "kit"]:
        if not isinstance(state.get(field), str):
            raise BenchError(f"{path}: state.{field} is missing or not text")
    commands = state.get("commands")
    if not isinstance(commands, list) or not all(isinstance(line, str) for line in commands):
        raise BenchError(f"{path}: state.commands is missing or not a list of lines")
    if "figures" not in entry:
        raise BenchError(f"{path}: cache entry has no figures")
    return entry


def sample_entries(cache, count):
    if not cache.is_dir():
        raise BenchError(f"{cache}: missing; the run wrote no cache")
    points = []
    for path in sorted(cache.glob("*.json")):
        entry = read_entry(path)
        figures = entry["figures"]
        if entry["state"]["analysis"].startswith("tran") and run_kind(path, figures) == "table point":
            points.append((entry["key"], path, entry["state"]))
    if not points:
        raise BenchError(f"{cache}: holds no transient table point")
    return points[:count], len(points)


KINDS = ["table point", "pilot", "constraint trial", "pulse trial", "capacitance"]


def run_kind(path, figures):
    if "settled" in figures:
        return "pilot"
    if "transition" in figures:
        return "table point"
    if "crossed" in figures:
        return "constraint trial"
    if "charge" in figures:
        return "capacitance"
    if set(figures) == {"end", "time_points"}:
        return "pulse trial"
    raise BenchError(f"{path}: transient entry of no known kind ({', '.join(sorted(figures))})")


def time_points(cache):
    if not cache.is_dir():
        raise BenchError(f"{cache}: missing; the run wrote no cache")
    totals = {kind: [0, 0] for kind in KINDS}
    for path in sorted(cache.glob("*.json")):
        entry = read_entry(path)
        if not entry["state"]["analysis"].startswith("tran"):
            continue
        figures = entry["figures"]
        count = figures.get("time_points") if isinstance(figures, dict) else None
        if type(count) is not int or count < 2:
            raise BenchError(f"{path}: transient entry holds no count of time points")
        kind = run_kind(path, figures)
        totals[kind][0] += 1
        totals[kind][1] += count
    if totals["table point"][0] == 0:
        raise BenchError(f"{cache}: holds no transient table point")
    return totals


def standalone_deck(path, state):
    deck = state["deck"].rstrip()
    if not deck.lower().endswith(".end"):
        raise BenchError(f"{path}: state.deck does not end in .end")
    control = [".control", *state["commands"], state["analysis"], "quit", ".endc", ".end"]
    return deck[: -len(".end")] + "\n".join(control) + "\n"


def run_decks(points, folder):
    seconds = []
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    for index, (key, path, state) in enumerate(points, 1):
        place = folder / f"{index:02d}-{key[:12]}"
        place.mkdir(parents=True, exist_ok=True)
        deck = place / "deck.sp"
        deck.write_text(standalone_deck(path, state))
        log = place / "ngspice.log"

        # Time one batch run, models loaded afresh
        start = time.monotonic()
        with log.open("w") as out:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=place, env=environment,
                                    stdout=out, stderr=subprocess.STDOUT).returncode
        elapsed = time.monotonic() - start

        errors = [line for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.search(line)]
        if status != 0 or errors:
            detail = errors[0].strip() if errors else f"exit status {status}"
            raise BenchError(f"{deck}: ngspice failed ({detail}); log in {log}")
        progress(f"deck {index}/{len(points)} {state['analysis']}: {elapsed:.2f} s")
        seconds.append(elapsed)
    return seconds


def main():
    parser = argparse.ArgumentParser(description="Pool figures and plain ngspice runs of a benchmark build")
    parser.add_argument("--build", required=True, type=Path)
    parser.add_argument("--pool-only", action="store_true", help="print the pool figures of the build and stop")
    parser.add_argument("--sample", type=int)
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--plan")
    parser.add_argument("--seconds", type=float, help="wall time of the whole run command")
    options = parser.parse_args()
    if not options.pool_only:
        for name in ["sample", "jobs", "plan", "seconds"]:
            if getattr(options, name) is None:
                parser.error(f"--{name} is needed unless --pool-only is given")

    # Pool figures
    print()
    total, pool_use, pool_runs = print_stats(read_stats(options.build / "runs" / "stats.jsonl"))
    if options.pool_only:
        print(f"answers from the jobs' memory {total['from_memory']} ({total['handed']} handed over in job specs)")
        print(f"model loads {loads_text(total)}")
        return
    print(f"run command wall time {options.seconds:.1f} s, worker use over the pool time {pool_use:.1f} %")
    if total["simulated"] == 0:
        raise BenchError("the run simulated no ngspice run, so the cost per run is undefined")
    kit_cost = total["busy_seconds"] / total["simulated"]

    # Time points of every transient the run simulated, by kind
    print()
    kinds = time_points(options.build / "cache")
    transient_runs = sum(count for count, _ in kinds.values())
    transient_points = sum(points for _, points in kinds.values())
    print(f"{'transient':<17}  {'runs':>9}  {'time points':>12}  {'a run':>6}")
    for kind, (count, points) in list(kinds.items()) + [("all", (transient_runs, transient_points))]:
        share = f"{points / count:.0f}" if count else "-"
        print(f"{kind:<17}  {count:>9}  {points:>12}  {share:>6}")

    # Plain ngspice on a fixed sample of table points
    print()
    points, available = sample_entries(options.build / "cache", options.sample)
    progress(f"running {len(points)} of {available} table point decks with ngspice -b, one at a time")
    seconds = run_decks(points, options.build / "second")
    plain_cost = sum(seconds) / len(seconds)

    # Cost per run
    print()
    print(f"kit:       {kit_cost:.3f} busy core-s per simulated run "
          f"({total['busy_seconds']:.1f} s over {total['simulated']} runs)")
    print(f"ngspice -b: {plain_cost:.3f} s per deck, models loaded every time "
          f"(mean of {len(seconds)}, {min(seconds):.2f} to {max(seconds):.2f} s)")
    print(f"ratio:     {plain_cost / kit_cost:.1f}")

    # Summary
    sample_note = "" if len(points) == options.sample else f" (asked for {options.sample}, {available} exist)"
    print()
    print("summary")
    print(f"  plan                      {options.plan}")
    print(f"  workers                   {options.jobs}")
    print(f"  run command wall time     {options.seconds:.1f} s")
    print(f"  pool runs                 {pool_runs}")
    print(f"  jobs                      {total['jobs']}")
    print(f"  ngspice runs simulated    {total['simulated']} ({total['cached']} cached)")
    print(f"  answers from memory       {total['from_memory']} ({total['handed']} handed over in job specs)")
    print(f"  model loads               {loads_text(total)}")
    print(f"  busy core-seconds         {total['busy_seconds']:.1f} in {total['wall_seconds']:.1f} s of pool time")
    print(f"  worker use                {pool_use:.1f} %")
    print(f"  transients, time points   {transient_runs}, {transient_points}")
    table_runs, table_points = kinds["table point"]
    print(f"  table points, time points {table_runs}, {table_points}")
    print(f"  kit cost per run          {kit_cost:.3f} core-s")
    print(f"  ngspice -b per deck       {plain_cost:.3f} s over {len(seconds)} decks{sample_note}")
    print(f"  ngspice -b / kit          {plain_cost / kit_cost:.1f}")
    print(f"  build folder              {options.build}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        sys.exit(1)
