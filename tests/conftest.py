"""Shared test set-up"""

import pytest

from hacklet import spice


@pytest.fixture(autouse=True, scope="session")
def own_slots(tmp_path_factory):
    # Runs under test take slots of a pool of their own, so that benches running on the same machine,
    # whose waiters rank before any test, do not hold the suite up.
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv(spice.SLOTS_FOLDER, str(tmp_path_factory.mktemp("slots")))
        yield
