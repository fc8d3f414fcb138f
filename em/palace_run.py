"""One Palace run under /usr/bin/time -v, its ranks' summed memory sampled and capped."""

import argparse
import json
import os
import re
import signal
import subprocess
import sys
import threading
import time

SAMPLE_SECONDS = 0.5


def descendants(root):
    children = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        children.setdefault(int(fields[1]), []).append(int(entry))
    found, pending = [], [root]
    while pending:
        pid = pending.pop()
        found.append(pid)
        pending.extend(children.get(pid, []))
    return found


def proportional_kb(pid):
    # Pss, so that the shared-memory segments of the MPI ranks count once
    try:
        with open(f"/proc/{pid}/smaps_rollup") as handle:
            for line in handle:
                if line.startswith("Pss:"):
                    return int(line.split()[1])
    except OSError:
        pass
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("--palace", required=True)
    parser.add_argument("--ranks", type=int, default=4)
    parser.add_argument("--memory-limit-gb", type=float, default=10.0)
    args = parser.parse_args()

    run_dir = os.path.dirname(os.path.abspath(args.config))
    log_path = os.path.join(run_dir, "palace.log")
    time_path = os.path.join(run_dir, "time.txt")
    summary_path = os.path.join(run_dir, "run.json")
    for path in (time_path, summary_path):
        if os.path.exists(path):
            os.remove(path)
    if not os.access("/usr/bin/time", os.X_OK):
        sys.exit("palace_run: /usr/bin/time is missing (Debian package time)")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ["/usr/bin/time", "-v", "-o", time_path, os.path.abspath(args.palace), "-np", str(args.ranks), "-nt", "1",
               os.path.abspath(args.config)]
    limit_kb = args.memory_limit_gb * 1024 * 1024
    peak = {"kb": 0, "over": False}
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)

        start = time.monotonic()
        trace = open(os.path.join(run_dir, "memory.tsv"), "w")

        def sample():
            while process.poll() is None:
                total = sum(proportional_kb(pid) for pid in descendants(process.pid))
                trace.write(f"{time.monotonic() - start:.1f}\t{total}\n")
                trace.flush()
                peak["kb"] = max(peak["kb"], total)
                if total > limit_kb and not peak["over"]:
                    peak["over"] = True
                    os.killpg(process.pid, signal.SIGTERM)
                time.sleep(SAMPLE_SECONDS)

        sampler = threading.Thread(target=sample, daemon=True)
        sampler.start()
        status = process.wait()
        sampler.join()
        trace.close()

    with open(log_path) as handle:
        log_text = handle.read()
    timing = open(time_path).read() if os.path.exists(time_path) else ""
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)", timing)
    largest = re.search(r"Maximum resident set size \(kbytes\): (\d+)", timing)
    seconds = None
    if wall:
        parts = [float(part) for part in wall.group(1).split(":")]
        seconds = sum(value * 60 ** index for index, value in enumerate(reversed(parts)))
    summary = {"config": os.path.abspath(args.config), "ranks": args.ranks, "exit": status,
               "wall_s": seconds, "largest_rank_rss_kb": int(largest.group(1)) if largest else None,
               "ranks_pss_sum_peak_kb": peak["kb"]}

    problems = []
    if peak["over"]:
        problems.append(f"the ranks passed {args.memory_limit_gb} GB and were stopped")
    if status != 0:
        problems.append(f"Palace exited {status}")
    if seconds is None or largest is None:
        problems.append("no timing from /usr/bin/time")
    # Palace warns and carries on when GMRES reaches its iteration limit
    if re.search(r"did not converge|not converged", log_text, re.IGNORECASE):
        problems.append("a linear solve did not converge")
    if problems:
        sys.exit(f"palace_run: {args.config}: " + "; ".join(problems) + f" (log {log_path})")
    with open(summary_path + ".partial", "w") as handle:
        json.dump(summary, handle, indent=2)
    os.replace(summary_path + ".partial", summary_path)
    print(f"palace_run: {run_dir}: {seconds:.0f} s, largest rank {summary['largest_rank_rss_kb'] / 1048576:.2f} GB, "
          f"ranks together {peak['kb'] / 1048576:.2f} GB")


if __name__ == "__main__":
    main()
