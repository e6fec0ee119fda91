import os
from pathlib import Path

import pytest
from joblib.externals.loky import get_reusable_executor

from idle_aggressor import cli, kit
from idle_aggressor.model import nets
from idle_aggressor.simulation import cells, receivers, spice

CASES = Path(__file__).resolve().parent / "cases"
NET_SETS = ("nets_development.toml", "nets_proof.toml")


# The file of the longest test, which holds one core for minutes
LONGEST_FILE = "test_tolerance.py"


def pytest_configure(config):
    # A pytest worker keeps to one of the cores it was given, so that the
    # parallel runs of one test never crowd the worker of the longest test.
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    if worker:
        cores = sorted(os.sched_getaffinity(0))
        os.sched_setaffinity(0, {cores[int(worker.removeprefix("gw")) % len(cores)]})


def pytest_collection_modifyitems(items):
    # Workers take whole files in the order collected, so the longest goes
    # first and the other workers share every other file while it runs.
    items.sort(key=lambda item: item.path.name != LONGEST_FILE)


def stop_workers():
    # Loky's workers keep the environment they were started with, and a
    # characterisation run finds its folder in the worker, so they are stopped
    # whenever the build folder changes.
    get_reusable_executor().shutdown(wait=True)


@pytest.fixture(scope="session", autouse=True)
def worker_build(tmp_path_factory):
    # Each pytest worker has a build folder of its own, so that no two write
    # the same prepared netlist or run folder, and none writes the project's.
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IDLE_AGGRESSOR_BUILD", str(tmp_path_factory.mktemp("build")))
        yield


@pytest.fixture
def fresh_setting(tmp_path, monkeypatch):
    # A build folder of the test's own. The setting writes its corner header
    # there, so a refusal is judged by the runs and files it leaves out.
    monkeypatch.setenv("IDLE_AGGRESSOR_BUILD", str(tmp_path / "build"))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    return spice.setting("tt")


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    # Runs go to a build folder of the module's own, never to the project's.
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IDLE_AGGRESSOR_BUILD", str(tmp_path_factory.mktemp("build")))
        for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
            patch.delenv(name, raising=False)
        stop_workers()
        yield spice.setting("tt")
    stop_workers()


# CELL TABLES

@pytest.fixture(scope="session")
def cell_table(tmp_path_factory):
    # Every driver and receiver of both net sets, characterised once a session
    # in a build folder of its own. The table holds values only, so modules
    # use it with their own settings.
    every_net = [net for name in NET_SETS for net in nets.read_net_set(CASES / name)]
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IDLE_AGGRESSOR_BUILD", str(tmp_path_factory.mktemp("cells")))
        stop_workers()
        table = cli.characterise(every_net, spice.setting("tt"), None)
        stop_workers()
    return table


@pytest.fixture(scope="session")
def made_up_table():
    # Made-up values and no ngspice run, for tests that check where a value
    # goes rather than the value. Each cell, level and edge has a value of its
    # own, so that a swapped one shows.
    drivers, receiver_cells = sorted(kit.DRIVERS), sorted(kit.RECEIVERS)
    holding = {(cell, level): 2000.0 + 300.0 * index + 700.0 * level
               for index, cell in enumerate(drivers) for level in cells.LEVELS}
    holding_dc = {(cell, cells.DC_LEVEL[cell]): holding[(cell, cells.DC_LEVEL[cell])] - 10.0 for cell in drivers}
    pins = {cell: receivers.PinCapacitance(0.41 + 0.1 * index, 0.47 + 0.1 * index)
            for index, cell in enumerate(receiver_cells)}
    return cells.CellTable("tt", holding, holding_dc, pins)
