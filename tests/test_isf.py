"""Tests of measure/isf.py and the report side of design/isf.py."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from measure import isf
from measure.waveform import MeasureError

PERIOD = 1e-9
OMEGA = 2 * math.pi / PERIOD


def design_module():
    path = pathlib.Path(__file__).resolve().parent.parent / "design" / "isf.py"
    spec = importlib.util.spec_from_file_location("isf_design", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stepped_sine(steps, impulses, cycles=40, points=400):
    time = np.arange(cycles * points) * PERIOD / points
    phase = np.zeros_like(time)
    for step, moment in zip(steps, impulses):
        phase += np.where(time >= moment, step, 0.0)
    return time, np.sin(OMEGA * time), np.sin(OMEGA * time + phase)


# Phase steps

def test_known_steps_are_found_with_their_sign():
    spacing = 6.25 * PERIOD
    impulses = 5e-9 + spacing * np.arange(3)
    steps = [0.01, -0.02, 0.005]
    time, reference, kicked = stepped_sine(steps, impulses)
    edges = isf.zero_crossings(time, reference)
    delays = isf.edge_delays(edges, isf.zero_crossings(time, kicked), PERIOD)
    found = isf.phase_steps(edges, delays, PERIOD, impulses, spacing, 1.5 * PERIOD, 0.2 * PERIOD)
    assert found == pytest.approx(steps, rel=1e-3)


def test_advance_moves_edges_earlier():
    time, reference, kicked = stepped_sine([0.05], [3e-9])
    edges = [isf.zero_crossings(time, wave) for wave in (reference, kicked)]
    delays = isf.edge_delays(*(found[found < 39.25e-9] for found in edges), PERIOD)
    assert delays[-1] == pytest.approx(-0.05 / OMEGA, rel=1e-3)


def test_cycle_phase_of_an_impulse():
    rises = np.arange(10) * PERIOD
    phases = isf.cycle_phases([3.25 * PERIOD, 5.75 * PERIOD], rises, PERIOD)
    assert phases == pytest.approx([math.pi / 2, 3 * math.pi / 2])


# Noise terms

def test_white_term_of_a_sinusoidal_tank_is_leesons_floor():
    capacitance, amplitude, resistance, temperature = 1e-12, 0.8, 1500.0, 300.0
    q_max = capacitance * amplitude
    phases = 2 * math.pi * np.arange(32) / 32
    sensitivity = -np.sin(phases) / q_max
    density = 4 * isf.BOLTZMANN * temperature / resistance * np.ones(32)
    term = isf.white_term(phases, sensitivity, density, 1e6)
    floor = isf.leeson_floor(temperature, amplitude**2 / (2 * resistance), capacitance * amplitude**2 / 2, 1e6)
    assert term == pytest.approx(floor, rel=1e-9)
    assert term == pytest.approx(isf.BOLTZMANN * temperature / (resistance * q_max**2 * (2 * math.pi * 1e6) ** 2))


def test_flicker_term_takes_the_isf_mean():
    phases = 2 * math.pi * np.arange(32) / 32
    steady = isf.flicker_term(phases, 1e9 * np.ones(32), 1e-22 * np.ones(32), 1e6)
    assert steady == pytest.approx(1e18 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    assert isf.flicker_term(phases, 1e9 * np.sin(phases), 1e-22 * np.ones(32), 1e6) < 1e-12 * steady


def test_cycle_mean_wraps_scattered_phases():
    phases = np.random.default_rng(1).permutation(2 * math.pi * np.arange(64) / 64 + 0.01)
    assert isf.cycle_mean(phases, 1 + np.cos(phases) ** 2) == pytest.approx(1.5, rel=1e-3)


# Garbled or missing input

def test_lost_edge_fails():
    time, reference, kicked = stepped_sine([0.01], [3e-9])
    edges = isf.zero_crossings(time, reference)
    with pytest.raises(MeasureError):
        isf.edge_delays(edges, isf.zero_crossings(time, kicked)[1:], PERIOD)


def test_runs_that_drifted_apart_fail():
    edges = np.arange(20) * PERIOD / 2
    with pytest.raises(MeasureError):
        isf.edge_delays(edges, edges + 0.3 * PERIOD, PERIOD)


def test_waveform_with_nan_fails():
    time, reference, _ = stepped_sine([], [])
    reference[100] = np.nan
    with pytest.raises(MeasureError):
        isf.zero_crossings(time, reference)


def test_impulse_past_the_data_fails():
    time, reference, kicked = stepped_sine([0.01], [3e-9])
    edges = isf.zero_crossings(time, reference)
    delays = isf.edge_delays(edges, isf.zero_crossings(time, kicked), PERIOD)
    with pytest.raises(MeasureError):
        isf.phase_steps(edges, delays, PERIOD, [60e-9], 5 * PERIOD, 1.5 * PERIOD, 0.2 * PERIOD)


def test_phases_with_a_gap_fail():
    phases = np.linspace(0, math.pi, 32)
    with pytest.raises(MeasureError):
        isf.cycle_mean(phases, np.ones(32))


def test_negative_flicker_density_fails():
    phases = 2 * math.pi * np.arange(32) / 32
    with pytest.raises(MeasureError):
        isf.flicker_term(phases, np.ones(32), -np.ones(32), 1e6)


def test_report_refuses_a_log_without_figures(tmp_path):
    design = design_module()
    (tmp_path / "command.log").write_text("note: nothing ran\n")
    with pytest.raises(design.BenchError):
        design.figures(tmp_path / "command.log")
    with pytest.raises(design.BenchError):
        design.spice_number("five nH")
    assert design.spice_number("5n") == pytest.approx(5e-9)
    assert design.spice_number("2.5meg") == pytest.approx(2.5e6)
