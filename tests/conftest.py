# Tests spread over the cores

import pytest


def shared_fixtures(item):
    """The project's fixtures of module or session scope that a test uses, by name."""
    return {name for name, definitions in item._fixtureinfo.name2fixturedefs.items()
            if definitions[-1].baseid and definitions[-1].scope in ("module", "session")}


def pytest_collection_modifyitems(items):
    # Join the fixtures that one test uses together
    groups = {}
    for item in items:
        names = {(item.path.name, name) for name in shared_fixtures(item)}
        for name in list(names):
            names |= groups.get(name, set())
        for name in names:
            groups[name] = names

    # Keep each group on one worker, so that its fixtures are made once
    for item in items:
        if names := shared_fixtures(item):
            group = sorted(name for _, name in groups[item.path.name, min(names)])
            item.add_marker(pytest.mark.xdist_group(f"{item.path.name}:{'+'.join(group)}"))

    # Start the long tests first
    items.sort(key=lambda item: item.get_closest_marker("long") is None)
