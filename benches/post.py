#!/usr/bin/env python3
"""Figures of a transient bench, from the waveforms its deck writes: python3 benches/post.py BENCH."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import macro, modes, oscillator, powerdown, regulation  # noqa: E402
from measure.spice_data import DataError, bench_vectors, read_wrdata  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from model.netlist import NetlistError, devices  # noqa: E402

# the bank's ports as the oscillator deck names their nets
BANK_NETS = {"dp": "xdut.xmacro.dp", "dn": "xdut.xmacro.dn", "gp": "xdut.gp", "gn": "xdut.gn", "en": "xdut.xmacro.eni",
             "vdd": "vdd", "vss": "0", **{f"trim{bit}": f"trim{bit}" for bit in range(6)}}


def bank_stress(start, stop):
    """Largest terminal-pair voltage of the bank's MOS switches over start..stop, from oscillator_bank.dat."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "oscillator_bank.dat"
    bank = read_wrdata(path)
    voltages = {name[2:-1]: wave for name, wave in bank.items() if name.startswith("v(")}
    switches = devices((ROOT / "circuits" / "trim.spice").read_text(), ROOT, "trim", "xdut.xmacro.xtrim", BANK_NETS)
    return oscillator.device_stress(bank["time"], voltages, switches, start, stop)


def oscillator_figures(vdd, data):
    result = oscillator.measure(data, vdd)
    start, stop = oscillator.steady_window(data, vdd)
    stress, device, pair = bank_stress(start, stop)
    print(f"note: the bank's worst terminal pair while running is {pair[0]} to {pair[1]} of {device}")
    return [
        ("freq_ghz", f"{result.freq_ghz:.5g}"),
        ("tank_amplitude_v", f"{result.tank_amplitude_v:.4g}"),
        ("vdg_peak_v", f"{result.vdg_peak_v:.4g}"),
        ("vdg_running_v", f"{result.vdg_running_v:.4g}"),
        ("trim_switch_stress_v", f"{stress:.4g}"),
        ("tail_v", f"{result.tail_v:.4g}"),
        ("nbias_ripple_mv", f"{result.nbias_ripple_mv:.4g}"),
        ("copy_ripple_mv", f"{result.copy_ripple_mv:.4g}"),
    ]


def macro_figures(vdd, data):
    (result,) = macro.measure(data, vdd, bursts=1)
    print(f"note: tail gate settled in {result.tail_settle_ns:.1f} ns, VB in {result.vb_settle_ns:.1f} ns")
    return [
        ("enable_to_clock_ns", f"{result.enable_to_clock_ns:.4g}"),
        ("startup_90_ns", f"{result.startup_90_ns:.4g}"),
        ("duty_pct", f"{result.duty_pct:.4g}"),
        ("divide_ratio", f"{result.divide_ratio:.6g}"),
        ("power_mw", f"{result.power_mw:.4g}"),
        ("tail_settle_ns", f"{result.tail_settle_ns:.4g}"),
        ("vb_settle_ns", f"{result.vb_settle_ns:.4g}"),
    ]


def powerdown_figures(vdd, data):
    return [("idd_ua", f"{powerdown.idd_ua(data, vdd):.4g}")]


def rerun_figures(det_at_fall):
    def figures(vdd, data):
        final = modes.measure_rerun(data, vdd, det_at_fall=det_at_fall)
        burst = final.burst
        print(f"note: final burst: det to READY {final.det_to_ready_ns:.1f} ns, start-up {burst.startup_90_ns:.1f} ns, "
              f"duty {burst.duty_pct:.2f} %, ratio {burst.divide_ratio:.4f}")
        return [("enable_to_clock_ns", f"{final.enable_to_clock_ns:.4g}"), ("qualify_edges", f"{final.qualify_edges}")]
    return figures


def stop_figures(vdd, data):
    stop = modes.measure_stop(data, vdd)
    again = stop.again
    print(f"note: first burst: enable to clock {stop.burst.enable_to_clock_ns:.1f} ns, drain-to-gate peak while "
          f"running {stop.vdg_running_v:.3f} V, tank left when EN rises again {100 * stop.ringdown_left:.2f} %")
    print(f"note: burst after the power-down: det to READY {again.det_to_ready_ns:.1f} ns, "
          f"start-up {again.burst.startup_90_ns:.1f} ns, duty {again.burst.duty_pct:.2f} %, ratio {again.burst.divide_ratio:.4f}")
    return [("stop_to_low_ns", f"{stop.stop_to_low_ns:.4g}"), ("vdg_ringdown_v", f"{stop.vdg_ringdown_v:.4g}"),
            ("enable_to_clock_ns", f"{again.enable_to_clock_ns:.4g}"), ("qualify_edges", f"{again.qualify_edges}")]


def powerup_figures(vdd, data):
    final = modes.measure_powerup(data, vdd)
    burst = final.burst
    print(f"note: det to READY {final.det_to_ready_ns:.1f} ns, start-up {burst.startup_90_ns:.1f} ns, "
          f"duty {burst.duty_pct:.2f} %, ratio {burst.divide_ratio:.4f}")
    return [("powerup_enable_to_clock_ns", f"{final.enable_to_clock_ns:.4g}"),
            ("powerup_qualify_edges", f"{final.qualify_edges}")]


def regulation_figures(vdd, data):
    result = regulation.measure(data, vdd)
    print(f"note: envelope {result.before_v:.4f} V before the step, {result.final_v:.4f} V after it, "
          f"largest deviation {result.deviation_mv:.3g} mV")
    return [
        ("amplitude_before_v", f"{result.before_v:.4g}"),
        ("static_change_pct", f"{result.static_change_pct:.4g}"),
        ("overshoot_pct", f"{result.overshoot_pct:.4g}"),
        ("ringing_tau", f"{result.ringing_tau:.4g}"),
        ("loop_time_constant_ns", f"{result.time_constant_ns:.4g}"),
        ("ringing_ns", f"{result.ringing_ns:.4g}"),
    ]


# bench: (vectors its deck writes, figures)
BENCHES = {
    "oscillator": (oscillator.VECTORS, oscillator_figures),
    "macro": (("en", "ready", "clkout", "tank", "idd", "nbias", "vb"), macro_figures),
    "powerdown": (("en", "idd"), powerdown_figures),
    "mode_restart": (modes.BURST_VECTORS, rerun_figures(det_at_fall=False)),
    "mode_recount": (modes.BURST_VECTORS, rerun_figures(det_at_fall=True)),
    "mode_stop": (modes.STOP_VECTORS, stop_figures),
    "powerup": (modes.BURST_VECTORS + ("supply",), powerup_figures),
    "regulation_step": (("step", "tank"), regulation_figures),
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit(f"post: name one bench of {', '.join(BENCHES)}")
    bench = arguments[0]
    vectors, figures = BENCHES[bench]
    try:
        vdd, data = bench_vectors(f"{bench}.dat", vectors)
        lines = figures(vdd, data)
    except (ValueError, DataError, MeasureError, NetlistError) as error:
        sys.exit(f"{bench}: no value, {error}")
    for name, value in lines:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
