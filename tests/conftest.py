# The files with the longest ngspice and drawing runs go first, so that two workers that each
# take whole files (pytest -n 2 --dist loadfile --no-loadscope-reorder) finish together.
LONGEST_FIRST = ("test_pulse_figures.py", "test_synth.py", "test_flop_views.py", "test_pulse_views.py",
                 "test_flop_figures.py", "test_density.py")


def pytest_collection_modifyitems(items):
    def rank(item):
        name = item.path.name
        return LONGEST_FIRST.index(name) if name in LONGEST_FIRST else len(LONGEST_FIRST)
    items.sort(key=rank)
