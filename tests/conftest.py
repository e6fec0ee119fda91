import pytest

from idle_aggressor import spice


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    # Runs go to a build folder of the module's own, never to the project's.
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IDLE_AGGRESSOR_BUILD", str(tmp_path_factory.mktemp("build")))
        for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
            patch.delenv(name, raising=False)
        yield spice.setting("tt")
