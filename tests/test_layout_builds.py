# ----------------------------------------------------------------------------
# test_layout_builds.py : drawn cells built side by side
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COPIES = 8
ROUNDS = 3


def test_core_drawn_in_eight_copies_at_once(tmp_path):
    # IHP's PCell library writes its modules under fixed names in the
    # temporary folder, so builds that start together, as the fault builds
    # do, race unless each KLayout run has a folder of its own
    copies = []
    for index in range(COPIES):
        copy = tmp_path / f"copy_{index}"
        copy.mkdir()
        shutil.copy(ROOT / "Makefile", copy / "Makefile")
        shutil.copytree(ROOT / "layout", copy / "layout")
        copies.append(copy)

    # Without a folder of each run's own, three rounds of eight builds lost
    # a build in six tries of six on this machine, and six rounds of four in
    # five of six, so the wider race is the one kept
    failed = []
    for round_index in range(ROUNDS):
        for copy in copies:
            shutil.rmtree(copy / "build", ignore_errors=True)
        builds = [
            subprocess.Popen(
                ["make", "build/gds/bias_core.gds"], cwd=copy,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for copy in copies
        ]
        logs = [build.communicate(timeout=300)[0] for build in builds]

        for index, (build, log) in enumerate(zip(builds, logs)):
            gds = copies[index] / "build" / "gds" / "bias_core.gds"
            if build.returncode != 0:
                failed.append(f"round {round_index}, copy {index}: exit {build.returncode}\n{log[-2000:]}")
            elif not gds.is_file() or gds.stat().st_size < 100_000:
                failed.append(f"round {round_index}, copy {index}: {gds} is missing or short")
    assert not failed, "\n".join(failed)
