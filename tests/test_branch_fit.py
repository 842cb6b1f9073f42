# ============================================================================
# tests/test_branch_fit.py    conduction fits of lone and paired branches
# ============================================================================

import numpy as np
import pytest

from korlith import branch_run, model

RESPONSE = model.Response((1.6, -0.66), (0.02, 0.04))
TIME = np.arange(0, 1600e-12, 1e-12)


def impulse():
    unit = RESPONSE.apply(np.eye(1, TIME.size)[0])
    return unit / RESPONSE.gain()


def record(fired, shifts, amplitudes, spacing=68e-12, ramp=45e-12):
    """A segment whose antenna is exactly the model form with the given shifts."""
    rises = [(300e-12 + index * spacing, ramp) for index in range(len(fired) + 1)]
    entry = {"fired": fired, "time": TIME, "rises": rises}
    shapes = branch_run.sources(entry, shifts)
    entry["vant"] = sum(model.SIGNS[branch - 1] * amplitude * branch_run.through(impulse(), shape)
                        for branch, amplitude, shape in zip(fired, amplitudes, shapes))
    return entry


# ==== One pair ==================================================================
@pytest.mark.parametrize("fired", [(2, 3), (5, 6)])
def test_pair_fit_recovers_shifts_and_amplitudes(fired):
    shifts = [(-6.0, -14.5), (9.0, 3.5)]
    amplitudes = [0.31, 0.52]
    found, values, errors = branch_run.fit_records(impulse(), [record(fired, shifts, amplitudes)])
    assert np.array(found[0]) == pytest.approx(np.array(shifts), abs=0.6)
    assert [values[branch] for branch in fired] == pytest.approx(amplitudes, rel=0.02)
    assert errors[0] < 0.5


def test_outer_shifts_held_at_zero():
    shifts = [(0.0, -14.5), (9.0, 0.0)]
    found, _, errors = branch_run.fit_records(impulse(), [record((3, 4), shifts, [0.6, 0.5])], [(False, False)])
    assert found[0][0][0] == 0.0 and found[0][1][1] == 0.0
    assert np.array(found[0]) == pytest.approx(np.array(shifts), abs=0.6)
    assert errors[0] < 0.5


def test_shift_at_the_limit_fails():
    far = branch_run.SHIFT_LIMIT_PS + 20.0
    entry = record((3, 4), [(0.0, -far), (0.0, 0.0)], [0.5, 0.5], spacing=150e-12)
    with pytest.raises(model.ModelError, match="limit"):
        branch_run.fit_records(impulse(), [entry])


def test_lone_branch_gives_unit_gain_response():
    response = branch_run.response_of(record((3,), [(0.0, 0.0)], [0.6]))
    assert response.gain() == pytest.approx(1.0, rel=1e-6)
    assert sorted(np.abs(response.poles())) == pytest.approx(sorted(np.abs(RESPONSE.poles())), rel=0.01)


# ==== Each branch from its two pairs ============================================
def test_start_from_predecessor_end_from_successor(monkeypatch):
    """Every pair reports shifts that name it, so the assembly shows which pair each came from."""
    def fake(_, entries, outer):
        first, second = entries[0]["fired"]
        assert outer == [(first == 1, second == 6)]
        shifts = [(first * 10 + 1.0, first * 10 + 2.0), (second * 10 + 3.0, second * 10 + 4.0)]
        return [shifts], {first: first * 0.1, second: second * 0.1 + 0.01}, [0.0]
    monkeypatch.setattr(branch_run, "fit_records", fake)
    records = [record((3,), [(0.0, 0.0)], [0.6])]
    records += [dict(record(pair, [(0.0, 0.0)] * 2, [0.5, 0.5]), fired=pair) for pair in branch_run.PAIRS]
    rails = (0.2, 0.7, 1.0, 1.0, 0.7, 0.2)
    _, branches, _ = branch_run.fit(records, rails)
    # branch 2 starts in pair (1, 2) and ends in pair (2, 3); branch 5 in (4, 5) and (5, 6)
    assert (branches[1].start_ps, branches[1].end_ps) == (23.0, 22.0)
    assert (branches[4].start_ps, branches[4].end_ps) == (53.0, 52.0)
    assert (branches[0].start_ps, branches[0].end_ps) == (11.0, 12.0)
    assert (branches[5].start_ps, branches[5].end_ps) == (63.0, 64.0)
    # amplitude the mean of both pairs, per rail volt
    assert branches[1].gain == pytest.approx((0.21 + 0.2) / 2 / 0.7)
    assert branches[0].gain == pytest.approx(0.1 / 0.2)


def test_missing_pair_fails():
    records = [record((3,), [(0.0, 0.0)], [0.6])]
    records += [record(pair, [(0.0, 0.0)] * 2, [0.5, 0.5]) for pair in branch_run.PAIRS[:-1]]
    with pytest.raises(model.ModelError, match="lacks"):
        branch_run.fit(records)


def test_empty_record_fails():
    entry = record((3, 4), [(0.0, 0.0)] * 2, [0.5, 0.5])
    entry["vant"] = np.zeros_like(entry["vant"])
    with pytest.raises(model.ModelError, match="empty"):
        branch_run.fit_records(impulse(), [entry])
