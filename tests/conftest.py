import pytest
from kinds import KINDS, grid_templates, kit_cells, made_up_tables, write_made_up


@pytest.fixture(scope="session")
def kinds_kit():
    return kit_cells()


@pytest.fixture(scope="session")
def kinds_templates(kinds_kit):
    return grid_templates(kinds_kit)


@pytest.fixture
def made_up(kinds_kit, kinds_templates):
    return lambda name: made_up_tables(kinds_kit, kinds_templates, name)


@pytest.fixture(scope="session")
def kinds_libraries(tmp_path_factory, kinds_kit, kinds_templates):
    folder = tmp_path_factory.mktemp("kinds")
    return {name: write_made_up(folder, kinds_kit, kinds_templates, name) for name in KINDS}
