from pathlib import Path

import numpy as np
import pytest

import model

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9


@pytest.fixture(scope="module")
def parameters():
    return model.load_parameters(CASES / "model_params.json")


def test_locked_loop_holds_lock(parameters):
    state = model.lock_state(parameters, 16, 7)
    rises, falls = model.reference_edges(parameters.divider_delay, 200, PERIOD)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + 1e-9, **state)
    assert len(run.fb_rises) == len(rises)
    assert np.all(np.abs(run.phase_error) < 1e-12)


def test_next_event_matches_free_run(parameters):
    state = model.lock_state(parameters, 16, 7)
    rises, falls = model.reference_edges(parameters.divider_delay + 30e-12, 100, PERIOD)
    run = model.simulate(parameters, rises, falls, stop=rises[-1] + 1e-9, **state)
    loop = model.Loop(parameters, **state)
    loop.set_reference(rises, falls)
    fb = []
    while (event := loop.next_event(rises[-1] + 1e-9)) is not None:
        if event[1] == "fb_rise":
            fb.append(event[0])
    assert np.array_equal(np.array(fb), run.fb_rises)
