import pytest

import latch_fault
from umsel.cache import Cache


@pytest.fixture(scope="session")
def spice_cache(tmp_path_factory):
    """ngspice results of this test session, keyed on the whole deck and every file it reads,
    so that a deck which several tests run alike runs once. A run that fails is never stored."""
    return Cache(tmp_path_factory.mktemp("spice_cache"))


WRONG_EDGE = "test_the_wrong_edge_fault_ends_on_a_number_that_the_plain_testbench_rejects"


@pytest.fixture(scope="session")
def wrong_edge_build(tmp_path_factory):
    """The wrong-edge fault build of tests/latch_fault.py, started once."""
    build = latch_fault.Build(tmp_path_factory.mktemp("wrong_edge"))
    yield build
    build.stop()


@pytest.fixture(scope="session", autouse=True)
def start_slow_builds(request):
    """A build that runs on one core for half a minute starts with the session when its test is
    among those selected, so that it runs beside the tests before that one."""
    if any(item.name == WRONG_EDGE for item in request.session.items):
        request.getfixturevalue("wrong_edge_build")


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(items):
    """The test that waits for the background build runs last, so that the build has the whole
    session's idle core time to finish in."""
    items.sort(key=lambda item: item.name == WRONG_EDGE)
