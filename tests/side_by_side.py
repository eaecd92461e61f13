"""Independent simulations of the tests, two at a time."""

from concurrent.futures import Future, ThreadPoolExecutor


def side_by_side(work: dict) -> dict[str, Future]:
    """Run the callables of `work` two at a time, for work whose runs hold one core each and need
    nothing from one another. All have finished when this returns; each answer is a future, whose
    result() gives the value or raises the error in the test that asks for it."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return {name: pool.submit(call) for name, call in work.items()}
