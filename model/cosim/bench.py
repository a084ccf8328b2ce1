import json
import os
import traceback
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

import model
from model.cosim.switch import Switch
from model.cosim.targets import (TRIAL_CYCLES, HarnessError, edges_since, expected_bands, phase_errors, reference_edges,
                                 search_outcome, target_hz)

FS = 1e-15
PS = 1e-12
FLOAT_DELAY = 20e-12          # a reference-side acknowledge floats this long after the reference falls
RESET_LEAD = 2e-9             # reset asserted before each case's time zero

# The watchdog counts 8 fb cycles without a reference edge once the last reference
# count has crossed its synchroniser, which takes two fb edges. LOR therefore comes
# on the tenth fb rising edge from the first missing reference edge.
LOR_FB_EDGES = 10
REGULATOR_WAIT_CYCLES = 32    # half the preset, so VC is near its level when VREG comes up

OUTPUTS = ("reg_rdata", "lock", "lor", "cal_fail", "en", "regen", "pre", "hold", "icp", "band", "msel",
           "restart", "sel0tap", "sel0ref", "clr0tap", "clr0ref", "sel90tap", "sel90ref", "clr90tap", "clr90ref")
WIDTHS = {"reg_rdata": 8, "icp": 5, "band": 3, "msel": 2}
ACKS = {("0", "tap"): "ack0tap", ("0", "ref"): "ack0ref", ("90", "tap"): "ack90tap", ("90", "ref"): "ack90ref"}
MODES = {"power_down": 0, "start": 1, "run": 2, "hold": 3, "bypass": 4}
ADDRESSES = {"mode": 0, "ndiv": 1, "icp": 2, "band": 3}
STATUS_CLEAR = 0x80
STATUS_BITS = {"lock": 7, "lol": 6, "lor": 5, "cal_fail": 4, "cfg_err": 3}


# HARNESS

class Harness:
    """The logic, the loop model and the two clock switches, stepped edge by edge."""

    def __init__(self, dut, parameters, raw):
        self.dut = dut
        self.raw = raw
        self.loop = model.Loop(parameters, n=16, band=4, code=14, enable=False, preset=False,
                               hold=True, restart=True, time=0.0)
        self.origin = get_sim_time("fs") + round(RESET_LEAD / FS)
        self.sim_fs = get_sim_time("fs")
        self.time = 0.0
        self.switches = {"0": Switch("0"), "90": Switch("90")}
        self.pins = {}
        self.out = {}
        self.changes = []
        self.edges = {"ref_rise": [], "ref_fall": [], "fb_rise": [], "fb_fall": []}
        self.vc_trace = []
        self.failures = []
        self.unknown_bits = set()
        self.writes = deque()
        self.write_active = False
        self.wakes = []
        self.ref_high = False
        self.last_ref_fall = -1.0
        self.lock_seen = False
        self.en_rise = None
        self.sources = {}
        self.ack_override = {}
        self.reference = (np.array([]), np.array([]))
        self.reference_period = 1.0 / raw["reference_hz"]

    # TIME

    def fs(self, t):
        return self.origin + round(t / FS)

    async def goto(self, t):
        target = max(self.fs(t), self.sim_fs + 1)
        now = get_sim_time("fs")
        if target > now:
            await Timer(target - now, unit="fs")
        self.sim_fs = get_sim_time("fs")

    def fail(self, text):
        if text not in self.failures:
            self.failures.append(text)

    # PINS

    def drive(self, values):
        for name, value in values.items():
            if self.pins.get(name) == value:
                continue
            self.pins[name] = value
            handle = self.dut[name]
            handle.value = Logic(value) if isinstance(value, str) else value

    def set_reference(self, rises, falls):
        self.reference = (rises, falls)
        self.reference_period = float(np.median(np.diff(rises)))
        self.loop.set_reference(rises, falls)

    def write(self, register, value):
        """Queue a register write; it is presented on a reference falling edge."""
        self.writes.append((ADDRESSES[register], value))

    def status(self, flag):
        value = self.out.get("reg_rdata")
        return None if value is None else (value >> STATUS_BITS[flag]) & 1

    # STEPPING

    def next_wake(self):
        times = list(self.wakes)
        for switch in self.switches.values():
            due = switch.next_due()
            if due is not None:
                times.append(due)
        return min(times) if times else float("inf")

    async def start(self):
        """Reset with no clock, then release it at time zero."""
        await Timer(1, unit="fs")
        self.origin = get_sim_time("fs") + round(RESET_LEAD / FS)
        self.drive({"rst_n": 0, "ref": 0, "fb": 0, "near": 0, "dn": 0, "reg_we": 0, "reg_addr": 0,
                    "reg_wdata": 0, "ack0tap": "0", "ack0ref": "0", "ack90tap": "0", "ack90ref": "0"})
        await Timer(round(RESET_LEAD / FS) // 2, unit="fs")
        await ReadOnly()
        self.observe(-RESET_LEAD / 2, None)
        await self.goto(0.0)
        self.drive({"rst_n": 1})
        await ReadOnly()
        self.observe(0.0, None)

    async def run(self, until, stop=None):
        """Step to `until` (seconds from the case start) or until stop() holds."""
        while self.time < until - FS:
            deadline = min(until, self.next_wake())
            event = self.loop.next_event(deadline)
            if event is None:
                t, kind = deadline, None
            else:
                t, kind = event
            await self.step(t, kind)
            if stop is not None and stop():
                return True
        return False

    async def step(self, t, kind):
        self.time = t
        self.wakes = [wake for wake in self.wakes if wake > t + FS / 2]
        near, dn = int(self.loop.near), int(self.loop.dn)

        # Falling edges: the detector flags and register pins settle first.
        if kind in ("ref_fall", "fb_fall"):
            early = {"near": near, "dn": dn}
            if kind == "ref_fall":
                early.update(self.register_pins())
            await self.goto(t - PS)
            self.drive(early)

        await self.goto(t)
        pins = {}
        if kind == "ref_rise":
            self.ref_high = True
            pins.update({"ref": 1, "near": near, "dn": dn})
            for switch in self.switches.values():
                switch.ref_rise(t, self.tap_period())
        elif kind == "ref_fall":
            self.ref_high = False
            self.last_ref_fall = t
            self.wakes.append(t + FLOAT_DELAY)
            pins["ref"] = 0
        elif kind == "fb_rise":
            pins.update({"fb": 1, "near": near, "dn": dn})
        elif kind == "fb_fall":
            pins["fb"] = 0
        if kind is not None:
            self.edges[kind].append(t)
        if kind == "ref_rise":
            self.vc_trace.append((t, self.loop.vc))

        for switch in self.switches.values():
            switch.tap_tick(t, self.tap_period())
        pins.update(self.ack_pins(t))
        self.drive(pins)
        await ReadOnly()
        self.observe(t, kind)
        self.track_sources(t)

    def register_pins(self):
        if self.writes:
            address, value = self.writes.popleft()
            self.write_active = True
            return {"reg_we": 1, "reg_addr": address, "reg_wdata": value}
        if self.write_active:
            self.write_active = False
            return {"reg_we": 0}
        return {}

    def tap_period(self):
        if not self.out.get("regen") or self.loop.ring_hz <= 0:
            return None
        return 1.0 / self.loop.ring_hz

    def ack_pins(self, t):
        ref_high = self.ref_high or t < self.last_ref_fall + FLOAT_DELAY - FS
        tap_running = self.tap_period() is not None
        pins = {pin: self.switches[name].pin(side, ref_high, tap_running) for (name, side), pin in ACKS.items()}
        for pin, (start, stop, level) in self.ack_override.items():
            if start <= t < stop:
                pins[pin] = level
        return pins

    # OUTPUTS

    def observe(self, t, kind):
        values = {}
        for name in OUTPUTS:
            text = str(self.dut[name].value)
            bits = WIDTHS.get(name, 1)
            for position, character in enumerate(text):
                if character not in "01":
                    self.unknown_bits.add(f"{name}[{bits - 1 - position}]")
            values[name] = int(text, 2) if set(text) <= set("01") else None
        if t < 0:
            self.out = values
            self.changes = [(t, name, value) for name, value in values.items()]
            return

        changed = {name: value for name, value in values.items() if self.out.get(name) != value}
        previous = self.out
        self.out = values
        for name, value in changed.items():
            self.changes.append((t, name, value))
        if not changed:
            return
        if any(value is None for value in changed.values()):
            self.fail(f"unknown output at {t * 1e9:.3f} ns")
            return

        # CONTROLS TO THE MODEL
        controls = {}
        if "msel" in changed:
            controls["n"] = 2 * (values["msel"] + 5)
        if "band" in changed:
            controls["band"] = values["band"]
        if "icp" in changed:
            controls["code"] = values["icp"]
        if "en" in changed or "regen" in changed:
            controls["enable"] = bool(values["en"] and values["regen"])
        for name, key in (("pre", "preset"), ("hold", "hold"), ("restart", "restart")):
            if name in changed:
                controls[key] = bool(values[name])
        if controls:
            self.loop.set_controls(t, **controls)

        # MONITORS
        if changed.get("lock") == 1:
            self.lock_seen = True
        if changed.get("pre") == 1 or changed.get("en") == 0:
            self.lock_seen = False
        if changed.get("en") == 1:
            self.en_rise = t
        if changed.get("regen") == 1:
            wait = None if self.en_rise is None or not values["en"] else (t - self.en_rise) / self.reference_period
            if wait is None or wait < REGULATOR_WAIT_CYCLES - 0.5:
                self.fail(f"regen rose at {t * 1e9:.3f} ns, before the preset had run {REGULATOR_WAIT_CYCLES} cycles")
        for name in ("en", "regen"):
            if changed.get(name) == 0 and any(switch.source() != "off" for switch in self.switches.values()):
                self.fail(f"{name} fell at {t * 1e9:.3f} ns with an output switch still on")
        if "band" in changed and any(switch.source() == "tap" for switch in self.switches.values()):
            self.fail(f"band changed at {t * 1e9:.3f} ns with an output on the ring")
        for name in ("0", "90"):
            if values[f"sel{name}tap"] and values[f"sel{name}ref"]:
                self.fail(f"both selects of CLK{name} high at {t * 1e9:.3f} ns")

        # SWITCHES
        period = self.tap_period()
        for name, switch in self.switches.items():
            for side_name in ("tap", "ref"):
                select, clear = values[f"sel{name}{side_name}"], values[f"clr{name}{side_name}"]
                side = switch.sides[side_name]
                if (select, clear) == (side.select, side.clear):
                    continue
                running = (period is not None and not side.stalled) if side_name == "tap" else self.reference_running(t)
                if clear and not side.clear and side.enabled and running:
                    self.fail(f"CLK{name} {side_name} side cleared while running at {t * 1e9:.3f} ns")
                switch.drive(side_name, select, clear, t, period)
            switch.recheck(t, period)
        self.wakes.append(t + FS)

    def track_sources(self, t):
        for name, switch in self.switches.items():
            source = switch.source()
            if source == "tap" and self.sources.get(name) != "tap" and not self.lock_seen:
                self.fail(f"CLK{name} on the ring before LOCK at {t * 1e9:.3f} ns")
            self.sources[name] = source

    def reference_running(self, t):
        rises = self.reference[0]
        index = np.searchsorted(rises, t)
        return index < len(rises) and rises[index] - t < 3 * self.reference_period

    def period(self):
        return 1.0 / self.raw["reference_hz"]

    # RECORDS

    def first_change(self, name, value, after=0.0):
        for t, changed, level in self.changes:
            if changed == name and level == value and t >= after:
                return t
        return None

    def levels(self, name, start, stop):
        """Every level an output held between start and stop."""
        level = None
        seen = set()
        for t, changed, value in self.changes:
            if changed != name:
                continue
            if t <= start:
                level = value
            elif t < stop:
                seen.add(value)
        if level is not None:
            seen.add(level)
        return seen

    def phase_errors(self, start, stop):
        fbs = [t for t in self.edges["fb_rise"] if start <= t <= stop]
        return phase_errors(self.edges["ref_rise"], fbs)


# CASES

async def lock_from_reset(h, case, n, ring_hz, limit_cycles=1500):
    """Reset, set N, start, and run until LOCK or CAL_FAIL."""
    reference_hz = ring_hz / n
    period = 1.0 / reference_hz
    stop = case.get("length_s", limit_cycles * period + 4e-6)
    h.set_reference(*reference_edges(stop, period, changes=case.get("reference_changes", ())))
    await h.start()
    if n != 16:
        h.write("ndiv", n)
    h.write("mode", MODES["start"])
    await h.run(limit_cycles * period, stop=lambda: h.out["lock"] == 1 or h.out["cal_fail"] == 1)
    return period


def check_lock(h, figures, ring_hz):
    locked = h.first_change("lock", 1)
    if locked is None:
        h.fail("LOCK never set")
        return None
    figures["lock_time_s"] = locked
    figures["band"] = h.out["band"]
    figures["vc_at_lock_v"] = h.loop.vc
    bands, counts = expected_bands(h.raw, ring_hz)
    figures["band_counts"] = [round(count, 2) for count in counts]
    if h.out["band"] not in bands:
        h.fail(f"band {h.out['band']} chosen, expected one of {sorted(bands)}")
    if not 0.30 <= h.loop.vc <= 0.45:
        h.fail(f"VC {h.loop.vc:.3f} V at LOCK is outside the control window")
    if h.out["cal_fail"]:
        h.fail("CAL_FAIL set")
    closing = [t for t, name, value in h.changes if name == "restart" and value == 1 and 0 <= t < locked]
    if closing:
        check_release(h, closing[-1])
    else:
        h.fail("counter not restarted when the loop closed")
    return locked


async def case_cold_start(h, case):
    n = case.get("n", 16)
    ring_hz = target_hz(h.raw, n, case.get("target"))
    figures = {"ring_hz": ring_hz}
    if case.get("trial"):
        outcome, figures["count_at_preset"] = search_outcome(h.raw, ring_hz)
        if outcome != "trial":
            h.fail(f"band 7 counts {figures['count_at_preset']:.2f} at the preset, outside the trial range")
    await lock_from_reset(h, case, n, ring_hz)
    if check_lock(h, figures, ring_hz) is not None:
        locked = h.time
        await h.run(locked + 20 / (ring_hz / n))
        if not h.out["lock"]:
            h.fail("LOCK did not stay set for 20 reference cycles")
        for name in ("0", "90"):
            if h.switches[name].source() != "tap":
                h.fail(f"CLK{name} not on the ring 20 cycles after LOCK")
    figures["msel"] = h.out["msel"]
    if h.out["msel"] != n // 2 - 5:
        h.fail(f"msel {h.out['msel']} for N = {n}")
    return figures


async def case_band_override(h, case):
    n = case.get("n", 16)
    ring_hz = target_hz(h.raw, n, case.get("target"))
    period = 1.0 / (ring_hz / n)
    h.set_reference(*reference_edges(3000 * period, period))
    await h.start()
    h.write("band", 0x08 | case["band"])
    h.write("icp", 0x20 | case["code"])
    h.write("mode", MODES["start"])
    await h.run(1500 * period, stop=lambda: h.out["lock"] == 1)
    figures = {"ring_hz": ring_hz}
    locked = h.first_change("lock", 1)
    if locked is None:
        h.fail("LOCK never set with the band override")
        return figures
    figures["lock_time_s"] = locked
    preset = h.first_change("pre", 1)
    if preset is None or h.levels("band", preset, locked) != {case["band"]}:
        h.fail("the band moved from the override between the preset and LOCK")
    if h.out["icp"] != case["code"]:
        h.fail(f"pump code {h.out['icp']}, not the override {case['code']}")
    return figures


async def case_unreachable(h, case):
    n = case.get("n", 16)
    ring_hz = target_hz(h.raw, n, case.get("target"))
    period = await lock_from_reset(h, case, n, ring_hz)
    figures = {"ring_hz": ring_hz}
    if not h.out["cal_fail"]:
        h.fail("CAL_FAIL not set")
        return figures
    figures["cal_fail_time_s"] = h.first_change("cal_fail", 1)
    outcome, figures["count_at_preset"] = search_outcome(h.raw, ring_hz)
    preset = h.first_change("pre", 1)
    closed = h.first_change("pre", 0, after=preset) if preset is not None else None
    if outcome == "fail" and closed is not None:
        h.fail("loop closed although the count is under the floor")
    if outcome == "trial":
        if closed is None:
            h.fail("loop not closed on trial")
        else:
            figures["trial_cycles"] = (figures["cal_fail_time_s"] - closed) / period
            if abs(figures["trial_cycles"] - TRIAL_CYCLES) > 2:
                h.fail(f"CAL_FAIL {figures['trial_cycles']:.1f} cycles after the trial close, not {TRIAL_CYCLES}")
    failed = h.time
    await h.run(failed + 200 * period)
    if h.out["lock"] or h.first_change("lock", 1) is not None:
        h.fail("LOCK set although no band reaches the target")
    if not (h.out["hold"] and h.out["pre"]):
        h.fail("loop not left open (hold and preset) after CAL_FAIL")
    if not h.out["cal_fail"] or not h.status("cal_fail"):
        h.fail("CAL_FAIL not kept in the flag and the status word")
    if any(h.first_change(f"sel{name}{side}", 1) is not None for name in ("0", "90") for side in ("tap", "ref")):
        h.fail("an output switch was selected")
    return figures


async def locked_loop(h, case, figures):
    """Cold start at N = 16 on the nominal reference; the time of LOCK or None."""
    ring_hz = target_hz(h.raw, 16, None)
    await lock_from_reset(h, case, 16, ring_hz)
    return check_lock(h, figures, ring_hz)


async def case_lock_loss(h, case):
    figures = {}
    period = h.period()
    disturb = case["disturb_s"]
    if await locked_loop(h, case, figures) is None:
        return figures
    if h.time > disturb - 64 * period:
        h.fail(f"LOCK came after {disturb * 1e6:.2f} us, too late for the disturbance")
        return figures
    await h.run(disturb + 2000 * period, stop=lambda: h.time > disturb and h.out["lock"] == 0)
    cleared = h.first_change("lock", 0, after=disturb - period)
    if cleared is None:
        h.fail("LOCK not cleared by the disturbance")
        return figures
    figures["lock_cleared_after_s"] = cleared - disturb
    await h.run(h.time + 4 * period)
    if not h.status("lol"):
        h.fail("LOL not set when LOCK was lost")
    await h.run(cleared + 2000 * period, stop=lambda: h.out["lock"] == 1)
    relocked = h.first_change("lock", 1, after=cleared)
    if relocked is None:
        h.fail("no relock after the disturbance")
    else:
        figures["relock_time_s"] = relocked - disturb
    await h.run(h.time + 4 * period)
    if not h.status("lol"):
        h.fail("LOL not sticky")
    h.write("mode", STATUS_CLEAR)
    await h.run(h.time + 4 * period)
    if h.status("lol"):
        h.fail("LOL not cleared by the status acknowledge")
    if h.out["reg_rdata"] is not None and (h.out["reg_rdata"] & 0x07) != h.out["band"]:
        h.fail("status word does not show the band")
    return figures


async def case_reference_loss(h, case):
    figures = {}
    period = h.period()
    stop_time = case["disturb_s"]
    missing = case.get("missing_cycles", 40)
    if await locked_loop(h, case, figures) is None:
        return figures
    if h.time > stop_time - 64 * period:
        h.fail("LOCK came too late for the reference stop")
        return figures
    await h.run(stop_time - period / 2)
    vc_before = h.loop.vc
    last_rise = max(t for t in h.reference[0] if t < stop_time)
    first_missing = last_rise + period
    returned = min(t for t in h.reference[0] if t > stop_time)
    await h.run(returned - period / 2)

    # The fb falling edge after the first missing reference edge must freeze the pump.
    falls = [t for t in h.edges["fb_fall"] if t > first_missing - period / 4]
    held = h.first_change("hold", 1, after=last_rise)
    if not falls or held is None or held > falls[0] + 1e-12:
        h.fail("pump not frozen at the first fb falling edge without a reference edge")
    else:
        figures["hold_after_missing_edge_s"] = held - first_missing
    lor = h.first_change("lor", 1, after=last_rise)
    if lor is None:
        h.fail("LOR not set")
    else:
        fb_edges = edges_since(h.edges["fb_rise"], first_missing, lor, period)
        figures["lor_fb_cycles"] = fb_edges
        if fb_edges != LOR_FB_EDGES:
            h.fail(f"LOR on fb edge {fb_edges} from the first missing reference edge, expected {LOR_FB_EDGES}")
        if h.levels("lock", lor, returned) != {0}:
            h.fail("LOCK not cleared by LOR")
    figures["vc_drift_mv"] = 1e3 * (h.loop.vc - vc_before)

    await h.run(returned + 2000 * period, stop=lambda: h.time > returned and h.out["lock"] == 1)
    relocked = h.first_change("lock", 1, after=returned)
    if relocked is None:
        h.fail("no relock after the reference returned")
        return figures
    figures["relock_time_s"] = relocked - returned
    restart = h.first_change("restart", 1, after=returned)
    if restart is None:
        h.fail("counter not restarted after the reference returned")
    else:
        cycles = edges_since(h.edges["ref_rise"], returned, restart, period)
        figures["restart_after_cycles"] = cycles
        if not 16 <= cycles <= 21:
            h.fail(f"counter restarted {cycles} reference cycles after the return, expected 16 to 21")
        check_release(h, restart)
    if h.first_change("lor", 0, after=returned) is None:
        h.fail("LOR not cleared after the return")
    if not h.status("lol"):
        h.fail("LOL not set by the reference loss")
    return figures


def check_release(h, restart_rise):
    """The pump is held until the second fb edge after the counter restarts."""
    released = h.first_change("restart", 0, after=restart_rise)
    hold_off = h.first_change("hold", 0, after=restart_rise)
    if released is None or hold_off is None:
        h.fail("counter restart or pump release missing")
        return
    edges = sum(1 for t in h.edges["fb_rise"] if released < t < hold_off)
    if edges != 2:
        h.fail(f"pump released after {edges} fb edges, expected 2")
    if h.levels("hold", released, hold_off) != {1}:
        h.fail("pump released before the restart finished")


async def case_modes(h, case):
    figures = {}
    period = h.period()
    if await locked_loop(h, case, figures) is None:
        return figures
    await h.run(h.time + 20 * period)

    # run after a locked start
    mark = h.time
    h.write("mode", MODES["run"])
    await h.run(mark + 100 * period)
    if h.first_change("pre", 1, after=mark) is not None or h.first_change("restart", 1, after=mark) is not None:
        h.fail("run after a locked start preset the loop or restarted the counter")
    if h.levels("lock", mark, h.time) != {1}:
        h.fail("LOCK dropped on run after a locked start")

    # hold, then back to run
    mark = h.time
    h.write("mode", MODES["hold"])
    await h.run(mark + 4 * period)
    if not h.out["hold"]:
        h.fail("hold mode did not freeze the pump")
    vc_held = h.loop.vc
    await h.run(mark + case.get("hold_s", 400e-9))
    figures["hold_drift_mv"] = 1e3 * (h.loop.vc - vc_held)
    mark = h.time
    vc_before = h.loop.vc
    h.write("mode", MODES["run"])
    await h.run(mark + 2000 * period, stop=lambda: h.time > mark + 20 * period and h.out["lock"] == 1)
    restart = h.first_change("restart", 1, after=mark)
    if restart is None:
        h.fail("run from hold did not restart the counter")
    else:
        check_release(h, restart)
    if h.first_change("pre", 1, after=mark) is not None:
        h.fail("run from hold preset VC")
    at_restart = min(h.vc_trace, key=lambda item: abs(item[0] - (restart or mark)))
    figures["vc_step_at_run_mv"] = 1e3 * (at_restart[1] - vc_before)
    if abs(figures["vc_step_at_run_mv"]) > 1.0:
        h.fail(f"VC moved {figures['vc_step_at_run_mv']:.2f} mV from hold to run")
    relocked = h.first_change("lock", 1, after=mark)
    if relocked is None:
        h.fail("no LOCK after hold to run")
    else:
        figures["relock_from_hold_s"] = relocked - mark

    # bypass and back
    await h.run(h.time + 20 * period)
    mark = h.time
    h.write("mode", MODES["bypass"])
    await h.run(mark + 40 * period)
    for name in ("0", "90"):
        if h.switches[name].source() != "ref":
            h.fail(f"CLK{name} not on the reference in bypass")
    h.write("mode", MODES["run"])
    await h.run(h.time + 40 * period)
    for name in ("0", "90"):
        if h.switches[name].source() != "tap":
            h.fail(f"CLK{name} not back on the ring after bypass")
    return figures


# Every ordered pair of modes once, from power-down back to it.
MODE_WALK = ("power_down", "start", "power_down", "run", "power_down", "hold", "power_down", "bypass", "start",
             "run", "start", "hold", "start", "bypass", "run", "hold", "run", "bypass", "hold", "bypass", "power_down")


async def case_mode_walk(h, case):
    figures = {"transitions": 0}
    period = h.period()
    h.set_reference(*reference_edges(case["length_s"], period))
    await h.start()
    on_ring = lambda: all(switch.source() == "tap" for switch in h.switches.values())
    on_reference = lambda: all(switch.source() == "ref" for switch in h.switches.values())
    for before, after in zip(MODE_WALK, MODE_WALK[1:]):
        step = f"{before} to {after}"
        loop_on, locked, held = h.out["en"], h.out["lock"], h.out["hold"]
        mark = h.time
        h.write("mode", MODES[after])
        if after == "power_down":
            await h.run(mark + 300 * period, stop=lambda: not (h.out["en"] or h.out["regen"]) and
                        not any(h.out[f"sel{name}{side}"] for name in ("0", "90") for side in ("tap", "ref")))
            await h.run(h.time + 20 * period)
            if h.out["en"] or h.out["regen"] or not all(
                    h.out[f"clr{name}{side}"] for name in ("0", "90") for side in ("tap", "ref")):
                h.fail(f"{step}: loop not off with the switches cleared")
        elif after in ("start", "run") and not (after == "run" and loop_on and locked and not held):
            await h.run(mark + 2500 * period, stop=lambda: h.time > mark + 8 * period and h.out["lock"] == 1)
            await h.run(h.time + 30 * period)
            if not h.out["lock"] or not on_ring():
                h.fail(f"{step}: not locked with both outputs on the ring")
            preset = h.first_change("pre", 1, after=mark) is not None
            if after == "run" and loop_on and preset:
                h.fail(f"{step}: VC preset although the loop was on")
            if after == "run" and not loop_on and not preset:
                h.fail(f"{step}: loop closed without the preset")
        elif after == "run":
            await h.run(mark + 100 * period)
            if h.first_change("pre", 1, after=mark) is not None or h.first_change("restart", 1, after=mark) is not None:
                h.fail(f"{step}: a locked loop was preset or restarted")
            if not h.out["lock"] or not on_ring():
                h.fail(f"{step}: not locked with both outputs on the ring")
        elif after == "hold":
            await h.run(mark + 50 * period)
            if loop_on and not (h.out["hold"] and on_ring()):
                h.fail(f"{step}: pump not held with the outputs on the ring")
            if not loop_on and (h.out["en"] or not all(switch.source() == "off" for switch in h.switches.values())):
                h.fail(f"{step}: hold from power-down turned something on")
        else:
            await h.run(mark + 100 * period, stop=on_reference)
            if not on_reference():
                h.fail(f"{step}: outputs not on the reference")
        figures["transitions"] += 1
    return figures


async def power_down(h, figures, period):
    mark = h.time
    h.write("mode", MODES["power_down"])
    await h.run(mark + 200 * period, stop=lambda: h.out["regen"] == 0 and h.out["en"] == 0)
    off = h.first_change("regen", 0, after=mark)
    if off is None or h.first_change("en", 0, after=mark) is None:
        h.fail("power-down did not remove the regulator and the bias")
        return None
    figures["power_down_cycles"] = round((off - mark) / period)
    await h.run(h.time + 10 * period)
    if not all(h.out[f"clr{name}{side}"] for name in ("0", "90") for side in ("tap", "ref")):
        h.fail("switches not cleared in power-down")
    return off


async def case_power_down(h, case):
    figures = {}
    period = h.period()
    if await locked_loop(h, case, figures) is None:
        return figures
    await h.run(h.time + 20 * period)
    chosen = h.out["band"]
    if await power_down(h, figures, period) is None:
        return figures

    # run from power-down: through the preset, on the last band, no search
    mark = h.time
    h.write("mode", MODES["run"])
    await h.run(mark + 2000 * period, stop=lambda: h.out["lock"] == 1)
    if h.first_change("pre", 1, after=mark) is None:
        h.fail("run from power-down did not preset the loop")
    if h.levels("band", mark, h.time) != {chosen}:
        h.fail("run from power-down searched the band")
    relocked = h.first_change("lock", 1, after=mark)
    if relocked is None:
        h.fail("no LOCK after run from power-down")
    else:
        figures["lock_from_power_down_s"] = relocked - mark
    return figures


async def case_stopped_tap(h, case):
    figures = {}
    period = h.period()
    if await locked_loop(h, case, figures) is None:
        return figures
    await h.run(h.time + 20 * period)
    h.switches["0"].sides["tap"].stalled = True
    mark = h.time

    # The floating acknowledge reads low once, which must not pass for an acknowledge.
    glitch = (mark + 8.25 * period, mark + 9.25 * period)
    h.ack_override["ack0tap"] = (*glitch, "0")
    h.wakes.extend(glitch)
    off = await power_down(h, figures, period)
    cleared = h.first_change("clr0tap", 1, after=mark)
    if cleared is None:
        h.fail("stopped tap side never cleared")
    elif off is not None and cleared > off:
        h.fail("regulator removed before the stopped side was cleared")
    else:
        figures["forced_clear_cycles"] = round((cleared - mark) / period)
    return figures


async def case_registers(h, case):
    figures = {}
    period = h.period()
    h.set_reference(*reference_edges(4e-6, period))
    await h.start()

    async def expect(register, value, refused, what):
        h.write("mode", STATUS_CLEAR)
        h.write(register, value)
        await h.run(h.time + 6 * period)
        if h.status("cfg_err") != int(refused):
            h.fail(f"{what}: CFG_ERR {h.status('cfg_err')}")

    await expect("ndiv", 13, True, "odd N")
    await expect("ndiv", 8, True, "N below 10")
    await expect("ndiv", 18, True, "N above 16")
    for mode in (5, 6, 7):
        await expect("mode", mode, True, f"MODE {mode}")
    if h.out["msel"] != 3 or h.out["en"]:
        h.fail("a refused write changed the logic")
    await expect("ndiv", 12, False, "N = 12 in power-down")
    if h.out["msel"] != 1:
        h.fail(f"msel {h.out['msel']} after N = 12")
    await expect("band", 0x0B, False, "BAND in power-down")
    await expect("icp", 0x2A, False, "ICP in power-down")

    # outside power-down every setting is refused and kept
    await expect("mode", MODES["start"], False, "start")
    await h.run(h.time + 10 * period)
    for register, value in (("ndiv", 14), ("icp", 0x23), ("band", 0x0D)):
        await expect(register, value, True, f"{register} outside power-down")
    if h.out["msel"] != 1:
        h.fail("NDIV changed outside power-down")
    h.write("mode", MODES["power_down"])
    await h.run(h.time + 200 * period, stop=lambda: h.out["regen"] == 0)
    h.write("mode", STATUS_CLEAR)
    await h.run(h.time + 4 * period)
    if h.status("cfg_err"):
        h.fail("CFG_ERR not cleared by the status acknowledge")
    return figures


async def case_aligned(h, case):
    figures = {}
    period = h.period()
    if await locked_loop(h, case, figures) is None:
        return figures
    await h.run(h.time + 200 * period)
    mark = h.time
    await h.run(mark + case.get("length_run_s", 10e-6))
    errors = h.phase_errors(mark, h.time)
    if len(errors) == 0:
        h.fail("no fb edges in the long run")
        return figures
    figures["phase_error_max_ps"] = float(np.max(np.abs(errors)) / PS)
    if figures["phase_error_max_ps"] > 10:
        h.fail(f"clocks {figures['phase_error_max_ps']:.1f} ps apart, not aligned within 10 ps")
    for name in ("lor", "lock"):
        if h.levels(name, mark, h.time) != {1 if name == "lock" else 0}:
            h.fail(f"{name.upper()} moved during the aligned run")
    if h.status("lol"):
        h.fail("LOL set during the aligned run")
    return figures


CASE_KINDS = {
    "cold_start": case_cold_start,
    "band_override": case_band_override,
    "unreachable": case_unreachable,
    "lock_loss": case_lock_loss,
    "reference_loss": case_reference_loss,
    "modes": case_modes,
    "mode_walk": case_mode_walk,
    "power_down": case_power_down,
    "stopped_tap": case_stopped_tap,
    "registers": case_registers,
    "aligned": case_aligned,
}


# RESET TEST

async def case_reset(dut):
    """Output bits that are unknown with reset asserted and no clock, then after release with clocks."""
    unknown = set()
    await Timer(1, unit="fs")

    def sample():
        for name in OUTPUTS:
            text = str(dut[name].value)
            for position, character in enumerate(text):
                if character not in "01":
                    unknown.add(f"{name}[{WIDTHS.get(name, 1) - 1 - position}]")

    for name in ("rst_n", "ref", "fb", "near", "dn", "reg_we", "reg_addr", "reg_wdata"):
        dut[name].value = 0
    for pin in ACKS.values():
        dut[pin].value = Logic("Z")
    await Timer(5, unit="ns")
    await ReadOnly()
    sample()
    asserted = len(unknown)

    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    for pin in ACKS.values():
        dut[pin].value = 0
    for cycle in range(300):
        dut["ref"].value = 1
        dut.fb.value = 1
        if cycle == 10:
            dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, 0, MODES["start"]
        await Timer(2, unit="ns")
        await ReadOnly()
        sample()
        await Timer(1, unit="fs")
        dut["ref"].value = 0
        dut.fb.value = 0
        if cycle == 11:
            dut.reg_we.value = 0
        await Timer(2, unit="ns")
        await ReadOnly()
        sample()
        await Timer(1, unit="fs")
    return {"reset_unknowns": len(unknown), "asserted_unknowns": asserted, "unknown_bits": sorted(unknown)}


# ENTRY

async def run_case(dut, parameters, raw, case):
    if case["kind"] == "reset":
        figures = await case_reset(dut)
        failures = [] if figures["reset_unknowns"] == 0 else [f"unknown outputs: {', '.join(figures['unknown_bits'])}"]
        return {"passed": not failures, "failures": failures, "figures": figures}
    h = Harness(dut, parameters, raw)
    kind = CASE_KINDS.get(case["kind"])
    if kind is None:
        raise HarnessError(f"unknown case kind {case['kind']}")
    try:
        figures = await kind(h, case)
    except (HarnessError, model.ModelError) as error:
        h.fail(f"{type(error).__name__}: {error}")
        figures = {}
    if h.unknown_bits:
        h.fail(f"unknown outputs: {', '.join(sorted(h.unknown_bits))}")
    figures["sim_time_s"] = h.time
    outcome = {"passed": not h.failures, "failures": h.failures, "figures": figures}
    if case.get("trace"):
        outcome["trace"] = [(t, name, value) for t, name, value in h.changes if t >= 0]
    return outcome


@cocotb.test()
async def logic_cases(dut):
    settings = json.loads(os.environ["TETVANE_COSIM"])
    results_path = Path(settings["results"])
    raw = json.loads(Path(settings["parameters"]).read_text())
    parameters = model.load_parameters(settings["parameters"])
    results = {"complete": False, "cases": {}}
    for case in settings["cases"]:
        try:
            outcome = await run_case(dut, parameters, raw, case)
        except Exception as error:  # a broken case is a failed case, and the rest still run
            outcome = {"passed": False, "failures": [f"harness error: {error!r}"], "figures": {},
                       "traceback": traceback.format_exc()}
        results["cases"][case["name"]] = outcome
        results_path.write_text(json.dumps(results, indent=1))
    results["complete"] = True
    results_path.write_text(json.dumps(results, indent=1))
