import os
import re
import resource
import subprocess
import sys
import time

import klayout.db  # noqa: F401  the report's shapes are db classes
import klayout.rdb as rdb

RUNNER = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
LAYER_OF_RULE = {"Ant.a": "GatPoly", "Ant.c": "Cont", "Ant.g": "Activ", "Ant.h": "Activ", "Ant.i": "Activ"}


class CannotRun(Exception):
    pass


def run(deck, gds, cell, folder):
    """The kit's runner on one deck, one thread. Returns the report, the runner's exit status and its CPU and wall seconds."""
    os.makedirs(folder, exist_ok=True)
    log = os.path.join(folder, "runner.log")
    path = os.path.join(folder, f"{os.path.splitext(os.path.basename(gds))[0]}_{cell}_{deck}.lyrdb")
    for stale in (log, path):
        if os.path.exists(stale):
            os.remove(stale)
    # flat, so that every marker is in the top cell's own coordinates
    command = [sys.executable, RUNNER, f"--path={gds}", f"--topcell={cell}", f"--{deck}_only",
               "--mp=1", "--density_thr=1", "--run_mode=flat", f"--run_dir={os.path.abspath(folder)}"]
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.time() - start
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # The runner exits 1 both for violations and for a crash of KLayout, so the
    # crash is told apart by its own line that follows a clean KLayout exit.
    if f"Completed running {deck.capitalize()} checks." not in open(log).read():
        raise CannotRun(f"KLayout did not finish the {deck} deck (exit {status}), see {log}")
    if not os.path.isfile(path):
        raise CannotRun(f"the runner wrote no report {path}, see {log}")
    report = rdb.ReportDatabase("")
    try:
        report.load(path)
    except RuntimeError as error:
        raise CannotRun(f"{path} cannot be read ({error})") from None
    if report.top_cell_name != cell:
        raise CannotRun(f"{path} is a report on {report.top_cell_name}, not {cell}")
    return report, status, cpu, wall


def stop(message):
    """A check that cannot run fails with 2, apart from the 1 of violations."""
    print(message, file=sys.stderr)
    sys.exit(2)


def items_by_rule(report):
    """{rule: [item]} over every category of the report, empty ones included."""
    found = {category.name(): [] for category in report.each_category()}
    for item in report.each_item():
        found[report.category_by_id(item.category_id()).name()].append(item)
    return found


def place(report, item):
    """The marker's centre in um, with its cell where it is not the top cell."""
    boxes = []
    for value in item.each_value():
        for kind in ("box", "polygon", "edge_pair", "edge", "path"):
            if getattr(value, f"is_{kind}")():
                boxes.append(getattr(value, kind)().bbox())
    if not boxes:
        return "no shape"
    box = boxes[0]
    for other in boxes[1:]:
        box += other
    cell = report.cell_by_id(item.cell_id()).name()
    where = f"{box.center().x:.3f}, {box.center().y:.3f}"
    return where if cell == report.top_cell_name else f"{where} in {cell}"


def main():
    gds, cell = sys.argv[1:3]
    folder = sys.argv[3] if len(sys.argv) > 3 else os.path.join("build", "antenna", cell)
    try:
        report, status, cpu, wall = run("antenna", gds, cell, folder)
    except CannotRun as error:
        stop(f"antenna {cell}: cannot run: {error}")

    rules = items_by_rule(report)
    if not rules:
        stop(f"antenna {cell}: cannot run: the report holds no rule")
    width, places = max(map(len, rules)), set()
    for rule, items in rules.items():
        print(f"{rule:<{width}}  {len(items)}")
        layer = LAYER_OF_RULE.get(rule) or re.sub(r"^Ant\.\w_", "", rule)
        for item in items:
            where = place(report, item)
            places.add(where)
            print(f"    {rule} {layer} at {where}")
    total = sum(map(len, rules.values()))
    print(f"{'total':<{width}}  {total}")

    if status != 0 and total == 0:
        stop(f"antenna {cell}: cannot run: the runner failed (exit {status}) with an empty report")
    verdict = "PASS" if total == 0 else "FAIL"
    print(f"antenna {cell}: {verdict}, {total} violations at {len(places)} {'place' if len(places) == 1 else 'places'}, "
          f"cpu {cpu:.1f} s, wall {wall:.1f} s, report in {folder}")
    sys.exit(0 if total == 0 else 1)


if __name__ == "__main__":
    main()
