import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, Timer

from model.loop import Loop
from model.plant import (F_REF, SEARCH_TARGET, Bands, Duty, Plant, duty_reference, expected_bands,
                         spread_depth)

SETTINGS = json.loads(Path(os.environ["LOGIC_SETTINGS"]).read_text())
OUTPUTS = ["en_bias", "en_vco", "band", "cp_en", "preset", "pfd_clr", "p", "trim", "chop", "cmp_clk", "lock",
           "lol", "cal_fail", "ready", "rdata"]
RESET_VALUES = {"en_bias": 0, "en_vco": 0, "cp_en": 0, "preset": 1, "pfd_clr": 1, "p": 2, "trim": 64, "chop": 0,
                "cmp_clk": 0, "lock": 0, "lol": 0, "cal_fail": 0, "ready": 0}
CONTROL, STATUS, BAND, TRIM = range(4)
RESTART = 0b1000
LOCK_LIMIT_US = 40.0
# the sequencer's wait for the bias and VCO start
START_CYCLES = 267
# the corrector's comparator resolves within 0.7 ns of its clock at ss
COMPARATOR_DELAY = 0.7e-9


class Unknown(Exception):
    pass


class Driver:
    """Runs the RTL against the plant: the reference and FDIV edges, the logic's outputs, the comparator."""

    def __init__(self, dut, plant, duty):
        self.dut = dut
        self.plant = plant
        self.duty = duty
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.now_ps = round(get_sim_time("ps"))
        plant.time = self.now_ps * 1e-12
        self.ref_rise = plant.time + plant.ref_period / 2
        self.ref_fall = None
        self.last_fall = None
        self.fdiv_fall = None
        self.fdiv_last = None
        self.values = {}
        self.changes = []
        self.unknown = set()
        self.checking = False
        self.compare_at = None
        self.chops = []
        self.pulses = []
        self.fdiv_rises = 0
        self.spread_log = []
        self.watch_spread = False
        self.frac_before = None
        self.spread_before = None
        self.periods = None

    async def wait_to(self, when):
        target = round(when * 1e12)
        if target > self.now_ps:
            await Timer(target - self.now_ps, "ps")
            self.now_ps = target

    def read(self, name):
        value = self.handles[name].value
        if not value.is_resolvable:
            return None
        return int(value)

    def sample(self, when):
        for name in OUTPUTS:
            value = self.read(name)
            if value is None:
                if self.checking:
                    self.unknown.add(name)
                continue
            if self.values.get(name) != value:
                self.changes.append((when, name, value))
                self.values[name] = value

    def trace(self):
        for when, name, value in self.changes:
            if name not in ("cmp_clk", "rdata", "p"):
                cocotb.log.info(f"{when * 1e6:9.3f} us {name} = {value}")

    def first(self, name, value, after=0.0):
        for when, changed, new in self.changes:
            if changed == name and new == value and when >= after:
                return when
        return None

    def ever(self, name, value, after=0.0):
        return self.first(name, value, after) is not None or (
            self.values.get(name) == value and self.last_change(name) <= after)

    def last_change(self, name):
        times = [when for when, changed, _ in self.changes if changed == name]
        return times[-1] if times else 0.0

    async def run(self, until):
        """Advances to the first reference falling edge at or after until (seconds)."""
        dut, plant = self.dut, self.plant
        while True:
            events = [(self.ref_rise, "ref_rise")]
            if self.ref_fall is not None:
                events.append((self.ref_fall, "ref_fall"))
            if self.fdiv_fall is not None:
                events.append((self.fdiv_fall, "fdiv_fall"))
            if self.compare_at is not None:
                events.append((self.compare_at, "compare"))
            when, kind = min(events)
            edge = plant.advance(when)
            if edge is not None:
                when, kind = edge, "fdiv_rise"
            await self.wait_to(when)
            if kind in ("ref_rise", "fdiv_rise"):
                self.detector_clear()

            if kind == "ref_rise":
                dut.clk_ref.value = 1
                plant.reference_edge(when)
                self.ref_fall = when + plant.ref_period / 2
                self.ref_rise = when + plant.ref_period
                self.compare_at = when + COMPARATOR_DELAY
            elif kind == "compare":
                self.compare_at = None
                self.comparator(when)
            elif kind == "ref_fall":
                dut.clk_ref.value = 0
                self.ref_fall = None
                self.last_fall = when
                self.falling_edge(when)
            elif kind == "fdiv_rise":
                # FDIV that suddenly runs faster can rise before its falling edge was due
                if self.fdiv_fall is not None:
                    self.fdiv_falls(when)
                    await Timer(1, "ps")
                    self.now_ps += 1
                dut.fdiv.value = 1
                plant.divider_edge(when)
                period = when - self.fdiv_last if self.fdiv_last is not None else plant.ref_period
                self.fdiv_last = when
                self.fdiv_fall = when + min(period, 2 * plant.ref_period) / 2
                self.fdiv_rises += 1
                if self.periods is not None:
                    self.periods.append((when, plant.target))
            else:
                self.fdiv_falls(when)
            dut.updn_wide.value = int(plant.wide)

            if kind == "ref_fall" and when >= until:
                return

    # pfd_clr changes only on a falling clk_ref edge, so its value at a detector edge is settled;
    # an unknown value holds the detector clear
    def detector_clear(self):
        self.plant.set_clear(self.read("pfd_clr") != 0)

    def fdiv_falls(self, when):
        self.dut.fdiv.value = 0
        self.fdiv_fall = None
        p = self.read("p")
        if p is None:
            raise Unknown("p is unknown at an FDIV edge")
        self.plant.set_modulus(p)
        if self.watch_spread:
            self.log_spread(when)

    def falling_edge(self, when):
        plant = self.plant
        self.sample(when)
        values = self.values
        if all(name in values for name in ("en_bias", "en_vco", "cp_en", "preset", "band")):
            plant.set_controls(bool(values["en_bias"] and values["en_vco"]), bool(values["cp_en"]),
                               bool(values["preset"]), values["band"])
        if "trim" in values:
            self.duty.follow(when, values["trim"])

    # the comparator decides in the high phase of its clock and holds D until the next one
    def comparator(self, when):
        trim, chop, clock = self.read("trim"), self.read("chop"), self.read("cmp_clk")
        if trim is not None:
            self.duty.follow(when, trim)
        if clock == 1 and chop is not None:
            self.dut.dcc_d.value = self.duty.decide(chop)
            self.chops.append(chop)
            self.pulses.append(when)

    def log_spread(self, when):
        spread = int(self.dut.triangle.spread.value)
        frac = int(self.dut.triangle.frac.value)
        if self.spread_before is not None and spread != self.spread_before:
            self.spread_log.append((when, spread, self.frac_before))
        self.spread_before, self.frac_before = spread, frac

    async def cycles(self, count):
        await self.run(self.plant.time + count * self.plant.ref_period)

    async def write(self, address, data):
        dut = self.dut
        dut.addr.value, dut.wdata.value, dut.we.value = address, data, 1
        await self.cycles(1)
        dut.we.value = 0
        await self.cycles(1)

    async def read_register(self, address):
        self.dut.addr.value = address
        await self.cycles(2)
        return self.read("rdata")

    async def reset(self, length=8):
        dut = self.dut
        dut.rst_n.value = 0
        await self.cycles(1)
        self.checking = True
        await self.cycles(length - 1)
        dut.rst_n.value = 1


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, what, passed, detail=""):
        self.checks.append({"check": what, "passed": bool(passed), "detail": str(detail)})
        return passed


def loop_for(settings):
    return Loop(icp=settings["icp"], r1=settings["r1"], c1=settings["c1"], c2=settings["c2"],
                kvco=2.2e8, n=24, tref=1 / F_REF)


def make_plant(corner, bands_scale=1.0):
    settings = SETTINGS["corners"][corner]
    points = [(b, t, v, f * bands_scale) for b, t, v, f in settings["points"]]
    bands = Bands(points, settings["temp"])
    return Plant(bands, loop_for(SETTINGS["loop"]), settings["vdd"], start_ns=settings["start_ns"],
                 wide_ns=settings["wide_ns"])


DRIVERS = []


async def start(dut, plant, duty=None):
    dut.rst_n.value = 0
    for name in ("fdiv", "clk_ref", "we", "updn_wide", "dcc_d"):
        getattr(dut, name).value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    driver = Driver(dut, plant, duty or Duty())
    await driver.reset()
    driver.released = plant.time
    driver.in_reset = dict(driver.values)
    DRIVERS.append(driver)
    # the register port works once the reset has passed its synchroniser
    await driver.cycles(3)
    return driver


def check_reset_values(case, values, label):
    for name, value in RESET_VALUES.items():
        case.check(f"{label}: {name} in reset", values.get(name) == value, values.get(name))


async def lock_from_reset(case, dut, corner, duty):
    plant = make_plant(corner)
    driver = await start(dut, plant, duty)
    check_reset_values(case, driver.in_reset, corner)
    released = driver.released
    await driver.run(released + 45e-6)
    locked = driver.first("lock", 1, released)
    lock_us = (locked - released) * 1e6 if locked else None
    case.figures.update(lock_us=lock_us and round(lock_us, 2), band=driver.values.get("band"))
    case.check("lock within the limit", locked is not None and lock_us <= LOCK_LIMIT_US, lock_us)
    case.check("band nearest 3.192 GHz", driver.values.get("band") in expected_bands(plant),
               (driver.values.get("band"), sorted(expected_bands(plant))))
    case.check("no calibration failure", driver.values.get("cal_fail") == 0)
    case.check("no loss of lock", not driver.ever("lol", 1, released))
    ready = driver.first("ready", 1, released)
    case.check("ready after lock", ready is not None and locked is not None and ready > locked)
    case.check("pump on and preset off in lock", driver.values.get("cp_en") == 1 and driver.values.get("preset") == 0)
    # the alignment steps P to 5 or 7 for single periods before the pump is enabled
    closed = driver.first("cp_en", 1, released)
    case.check("P stays 6 with spread off once the loop is closed", closed is not None and
               not any(driver.ever("p", value, closed) for value in (0, 1, 3)))
    case.check("P never 4 with spread off", not driver.ever("p", 0))
    low, high = 0.3, plant.vdd - 0.3
    case.check("VTUNE inside its window in lock", low <= plant.v2 <= high, round(plant.v2, 3))
    errors = [abs(error) for when, error in plant.errors if when > plant.time - 2e-6]
    case.check("phase error settled", errors and max(errors) < 100e-12, max(errors) if errors else None)
    case.check("no unknown output after reset", not driver.unknown, sorted(driver.unknown))
    return driver, plant, lock_us


async def duty_checks(case, driver, duty):
    code = duty_reference(duty)
    trim = driver.values.get("trim")
    case.figures.update(trim=trim, duty_pct=round(duty.duty(trim), 2) if trim is not None else None)
    case.check("trim as the corrector bench's rule", trim == code, (trim, code))
    error = abs(duty.duty(trim) - 50) if trim is not None else None
    case.check("duty within the offset and one step of 50 %",
               error is not None and error <= abs(duty.offset) + duty.step + 1e-9, error)
    case.check("seven decisions, CHOP inverted between them", driver.chops == [0, 1, 0, 1, 0, 1, 0], driver.chops)
    spacing = [round((later - earlier) / 7.5e-9, 3) for earlier, later in zip(driver.pulses, driver.pulses[1:])]
    case.check("one comparator clock every third reference cycle", spacing == [3.0] * 6, spacing)


async def register_checks(case, driver):
    band = await driver.read_register(BAND)
    case.check("band read back", band == driver.values.get("band"), band)
    trim = await driver.read_register(TRIM)
    case.check("trim read back", trim == driver.values.get("trim"), trim)
    status = await driver.read_register(STATUS)
    case.check("status reads ready and lock", status is not None and status & 0b1111 == 0b0011, status)
    await driver.write(CONTROL, 0b010)
    control = await driver.read_register(CONTROL)
    case.check("control read back", control == 0b010, control)


def record(case, error=None):
    if error is not None:
        case.check("case ran to its end", False, error)
    with open(SETTINGS["results"], "a") as output:
        output.write(json.dumps({"case": case.name, "checks": case.checks, "figures": case.figures}) + "\n")
    failed = [check for check in case.checks if not check["passed"]]
    for check in failed:
        cocotb.log.error(f"{case.name}: {check['check']} ({check['detail']})")
    return failed


async def run_case(name, body, dut):
    case = Case(name)
    DRIVERS.clear()
    try:
        await body(case, dut)
        failed = record(case)
    except Exception:
        failed = record(case, traceback.format_exc(limit=3))
    if os.environ.get("LOGIC_TRACE"):
        for driver in DRIVERS:
            driver.trace()
    assert not failed, f"{len(failed)} checks failed"


# cases

@cocotb.test()
async def reset_from_unknown(dut):
    async def body(case, dut):
        plant = make_plant(next(iter(SETTINGS["corners"])))
        driver = await start(dut, plant)
        check_reset_values(case, driver.in_reset, "power-up")
        await driver.run(driver.released + 1e-6)
        case.check("no unknown output after reset", not driver.unknown, sorted(driver.unknown))
    await run_case("reset_from_unknown", body, dut)


@cocotb.test()
async def lock_tt_duty45(dut):
    async def body(case, dut):
        duty = Duty(duty_in=45.0, offset=0.17)
        driver, _, _ = await lock_from_reset(case, dut, "tt", duty)
        await duty_checks(case, driver, duty)
        await register_checks(case, driver)
    await run_case("lock_tt_duty45", body, dut)


@cocotb.test()
async def lock_ss_duty55(dut):
    async def body(case, dut):
        duty = Duty(duty_in=55.0, offset=-0.34)
        driver, _, _ = await lock_from_reset(case, dut, "ss", duty)
        await duty_checks(case, driver, duty)
    await run_case("lock_ss_duty55", body, dut)


@cocotb.test()
async def lock_ff_duty50(dut):
    async def body(case, dut):
        duty = Duty(duty_in=50.0, offset=0.51)
        driver, _, _ = await lock_from_reset(case, dut, "ff", duty)
        await duty_checks(case, driver, duty)
    await run_case("lock_ff_duty50", body, dut)


async def calibration_fails(case, dut, plant, label, end_bands):
    driver = await start(dut, plant)
    released = driver.released
    await driver.run(released + 16e-6)
    failed = driver.first("cal_fail", 1, released)
    case.check(f"{label}: cal_fail raised", failed is not None,
               None if failed is None else round((failed - released) * 1e6, 2))
    case.check(f"{label}: search ran to its end band", driver.values.get("band") in end_bands,
               driver.values.get("band"))
    case.check(f"{label}: never locked", not driver.ever("lock", 1, released))
    case.check(f"{label}: never ready", not driver.ever("ready", 1, released))
    case.check(f"{label}: loop left open", driver.values.get("cp_en") == 0 and driver.values.get("preset") == 1)
    case.check(f"{label}: no unknown output", not driver.unknown, sorted(driver.unknown))


@cocotb.test()
async def no_band_brackets(dut):
    async def body(case, dut):
        # every band moved 3 % past the target at the preset VTUNE
        plant = make_plant("tt")
        frequencies = [plant.bands.frequency(band, plant.vpreset) for band in range(16)]
        high = 1.03 * SEARCH_TARGET / min(frequencies)
        low = 0.97 * SEARCH_TARGET / max(frequencies)
        await calibration_fails(case, dut, make_plant("tt", bands_scale=high), "bands all above", {15})
        await calibration_fails(case, dut, make_plant("tt", bands_scale=low), "bands all below", {0})
    await run_case("no_band_brackets", body, dut)


@cocotb.test()
async def fdiv_off_frequency(dut):
    async def body(case, dut):
        # FDIV above the reference reads as a fast VCO in every band, so the search ends at band 15
        for factor, label in ((1.015, "FDIV at REF x 1.015"), (0.985, "FDIV at REF x 0.985"),
                              (0.0, "FDIV stopped"), (2.0, "FDIV doubled")):
            plant = make_plant("tt")
            plant.fdiv_override = factor
            await calibration_fails(case, dut, plant, label, {15} if factor > 1 else {0})
    await run_case("fdiv_off_frequency", body, dut)


@cocotb.test()
async def fdiv_fault_after_lock(dut):
    async def body(case, dut):
        for factor, label in ((1.015, "REF x 1.015"), (0.985, "REF x 0.985"), (0.0, "stopped"),
                              (2.0, "doubled")):
            plant = make_plant("tt")
            driver = await start(dut, plant)
            await driver.run(driver.released + 25e-6)
            case.check(f"{label}: locked first", driver.values.get("lock") == 1)
            fault = plant.time
            rises = driver.fdiv_rises
            plant.fdiv_override = factor
            await driver.run(fault + 5e-6)
            rate = (driver.fdiv_rises - rises) / (5e-6 * F_REF)
            case.check(f"{label}: FDIV edges at the forced rate", abs(rate - factor) < 0.01, round(rate, 4))
            lost = driver.first("lol", 1, fault)
            case.check(f"{label}: lol within two gates", lost is not None and lost - fault < 4.2e-6,
                       None if lost is None else (lost - fault) * 1e6)
            case.check(f"{label}: lock dropped", driver.values.get("lock") == 0)
            await driver.run(fault + 18e-6)
            case.check(f"{label}: search again ends in cal_fail", driver.values.get("cal_fail") == 1)
            case.check(f"{label}: no unknown output", not driver.unknown, sorted(driver.unknown))
    await run_case("fdiv_fault_after_lock", body, dut)


async def spread_on_and_off(case, dut, corner):
    plant = make_plant(corner)
    driver = await start(dut, plant)
    await driver.write(CONTROL, 0b011)
    driver.watch_spread = True
    await driver.run(driver.released + 24e-6)
    case.check("locked before spread", driver.values.get("lock") == 1)
    began = plant.time
    driver.periods = []
    await driver.run(began + 45e-6)
    switches = list(driver.spread_log)
    case.check("spread switched on", any(on for _, on, _ in switches), switches)
    case.check("spread switched on at the top", all(frac == 0xFFFFFF for _, _, frac in switches), switches)
    case.check("MASH moves P", driver.ever("p", 3, began) and
               (driver.ever("p", 0, began) or driver.ever("p", 1, began)))
    depth = spread_depth(driver.periods)
    case.figures["spread_depth_pct"] = depth
    largest = max(abs(error) for when, error in plant.errors if when > began)
    case.figures["spread_error_ns"] = round(largest * 1e9, 3)
    case.check("VCO spread about 0.5 %", depth is not None and 0.4 < depth < 0.6, depth)
    case.check("lock held in spread", driver.values.get("lock") == 1 and not driver.ever("lol", 1, began))
    await driver.write(CONTROL, 0b010)
    stopped = plant.time
    await driver.run(stopped + 40e-6)
    switches = driver.spread_log[len(switches):]
    case.check("spread switched off", any(not on for _, on, _ in switches), switches)
    case.check("spread switched off at the top", all(frac == 0xFFFFFF for _, _, frac in switches), switches)
    case.check("P back at 6", driver.values.get("p") == 2)
    case.check("lock held after spread", driver.values.get("lock") == 1 and not driver.ever("lol", 1, began))
    case.check("no unknown output", not driver.unknown, sorted(driver.unknown))


# the width flag's threshold is lowest at ff, where the MASH's steps come nearest to it
@cocotb.test()
async def spread_on_and_off_tt(dut):
    async def body(case, dut):
        await spread_on_and_off(case, dut, "tt")
    await run_case("spread_on_and_off_tt", body, dut)


@cocotb.test()
async def spread_on_and_off_ff(dut):
    async def body(case, dut):
        await spread_on_and_off(case, dut, "ff")
    await run_case("spread_on_and_off_ff", body, dut)


@cocotb.test()
async def reference_jump_relock(dut):
    async def body(case, dut):
        plant = make_plant("tt")
        driver = await start(dut, plant)
        await driver.run(driver.released + 25e-6)
        band = driver.values.get("band")
        case.check("locked before the jump", driver.values.get("lock") == 1)
        jump = plant.time
        plant.ref_period /= 1.03
        await driver.run(jump + 6e-6)
        case.check("lol after a 3 % reference jump", driver.first("lol", 1, jump) is not None)
        case.check("lock dropped", driver.first("lock", 0, jump) is not None)
        await driver.run(jump + 40e-6)
        relocked = driver.first("lock", 1, jump)
        case.check("locked again", driver.values.get("lock") == 1 and relocked is not None,
                   None if relocked is None else (relocked - jump) * 1e6)
        case.check("new band nearest the new target", driver.values.get("band") in expected_bands(plant, 1.03),
                   (band, driver.values.get("band"), sorted(expected_bands(plant, 1.03))))
        case.check("lol held until cleared", driver.values.get("lol") == 1)
        await driver.write(STATUS, 0b100)
        case.check("lol cleared by writing its bit", driver.values.get("lol") == 0)

        # without relock the search does not run again
        await driver.write(CONTROL, 0b000)
        jump = plant.time
        band = driver.values.get("band")
        plant.ref_period *= 1.03
        await driver.run(jump + 12e-6)
        case.check("no relock: lol raised", driver.values.get("lol") == 1)
        case.check("no relock: band kept and no search", driver.values.get("band") == band and
                   not driver.ever("preset", 1, jump), (band, driver.values.get("band")))
        case.check("no unknown output", not driver.unknown, sorted(driver.unknown))
    await run_case("reference_jump_relock", body, dut)


@cocotb.test()
async def reset_in_search(dut):
    async def body(case, dut):
        plant = make_plant("tt")
        driver = await start(dut, plant)
        await driver.run(driver.released + 5e-6)
        case.check("search under way", driver.values.get("preset") == 1 and driver.values.get("en_vco") == 1)
        dut.rst_n.value = 0
        await driver.cycles(2)
        check_reset_values(case, driver.values, "mid-search")
        dut.rst_n.value = 1
        released = plant.time
        await driver.run(released + 40e-6)
        locked = driver.first("lock", 1, released)
        case.check("locks after the second reset", locked is not None and (locked - released) * 1e6 <= LOCK_LIMIT_US,
                   None if locked is None else (locked - released) * 1e6)
        case.check("band nearest 3.192 GHz", driver.values.get("band") in expected_bands(plant))
        case.check("no unknown output", not driver.unknown, sorted(driver.unknown))
    await run_case("reset_in_search", body, dut)


@cocotb.test()
async def duty_out_of_range(dut):
    async def body(case, dut):
        plant = make_plant("tt")
        duty = Duty(duty_in=40.0, offset=0.2)
        driver = await start(dut, plant, duty)
        await driver.run(driver.released + 28e-6)
        case.check("locked", driver.values.get("lock") == 1)
        case.check("trim at its limit", driver.values.get("trim") in (126, 127), driver.values.get("trim"))
        case.check("cal_fail at the code limit", driver.values.get("cal_fail") == 1)
        case.check("not ready", driver.values.get("ready") == 0)
    await run_case("duty_out_of_range", body, dut)


@cocotb.test()
async def duty_tracking(dut):
    async def body(case, dut):
        plant = make_plant("tt")
        duty = Duty(duty_in=50.0, offset=0.17)
        driver = await start(dut, plant, duty)
        await driver.write(CONTROL, 0b110)
        await driver.run(driver.released + 25e-6)
        case.check("ready before the drift", driver.values.get("ready") == 1)
        before = driver.values.get("trim")
        # a slower corrector when hot leaves CK 0.6 % low
        duty.duty_in -= 0.6
        drift = plant.time
        await driver.run(drift + 20e-6)
        trim = driver.values.get("trim")
        case.check("trim follows the drift", trim is not None and trim - before >= 5, (before, trim))
        error = abs(duty.duty(trim) - 50) if trim is not None else None
        case.check("duty within the offset and two steps after tracking",
                   error is not None and error <= abs(duty.offset) + 2 * duty.step + 1e-9, error)
        case.check("ready held while tracking", not driver.ever("ready", 0, drift))
    await run_case("duty_tracking", body, dut)


CLOSE_SIGNALS = ("preset", "cp_en", "pfd_clr")
ACQUIRE, QUIET = 3, 1
# FDIV placed this far from REF before the alignment, three Q periods of steps away
PLACED_LAG = 3.0e-9
# a quarter period: one Q period of alignment step and the preset VCO's drift until the release
ALIGNED_LIMIT = 1.875e-9


async def watch_close(dut, driver, events):
    """Every change of the close's outputs, with the state, the clk_ref level and its last falling edge."""
    values = {name: int(getattr(dut, name).value) for name in CLOSE_SIGNALS}
    while True:
        await First(*(getattr(dut, name).value_change for name in CLOSE_SIGNALS))
        when = get_sim_time("ps") * 1e-12
        for name in CLOSE_SIGNALS:
            value = getattr(dut, name).value
            value = int(value) if value.is_resolvable else None
            if value != values[name]:
                events.append({"time": when, "name": name, "value": value, "state": int(dut.state.value),
                               "clk_ref": int(dut.clk_ref.value), "fall": driver.last_fall})
                values[name] = value


async def until_acquire(driver, dut, limit):
    while int(dut.state.value) != ACQUIRE and driver.plant.time < limit:
        await driver.cycles(1)


def place_fdiv(driver, plant, lag):
    """Moves the running divider so that its next edge lags the next reference edge by lag."""
    frequency = plant.vco_frequency()
    plant.phase = plant.target - (driver.ref_rise + lag - plant.time) * frequency


def close_checks(case, label, events, plant, after):
    """Preset released, pump enabled, then the clear released on the next falling clk_ref edge."""
    def first(name, value):
        return next((event for event in events if event["name"] == name and event["value"] == value and
                     event["time"] >= after), None)

    period = plant.ref_period
    preset, enable, release = first("preset", 0), first("cp_en", 1), first("pfd_clr", 0)
    if not case.check(f"{label}: preset released, pump enabled, clear released", preset and enable and release,
                      (preset, enable, release)):
        return
    case.check(f"{label}: preset released no later than the pump is enabled", preset["time"] <= enable["time"],
               (preset["time"], enable["time"]))
    early = [event for event in events if event["name"] == "pfd_clr" and after <= event["time"] < release["time"]]
    case.check(f"{label}: clear held until the close", not early, early)
    case.check(f"{label}: clear released in ACQUIRE", release["state"] == ACQUIRE, release["state"])
    case.check(f"{label}: clear released on a falling clk_ref edge", release["clk_ref"] == 0 and
               release["fall"] is not None and abs(release["time"] - release["fall"]) < 2e-12, release)
    case.check(f"{label}: clear released half a period after the pump is enabled",
               abs(release["time"] - enable["time"] - period / 2) < 2e-12,
               round((release["time"] - enable["time"]) * 1e9, 4))
    paired = next(((when, error) for when, error in plant.errors if when > release["time"]), None)
    case.check(f"{label}: first pair within a period of the release, FDIV aligned to REF",
               paired is not None and paired[0] <= release["time"] + period and abs(paired[1]) <= ALIGNED_LIMIT,
               paired)
    if paired is not None:
        case.figures[f"{label} first error ns"] = round(paired[1] * 1e9, 3)


# The detector is held clear through the search, FDIV is aligned to REF, and the clear is released
# on the falling clk_ref edge after the pump is enabled: at the first close with FDIV placed late,
# and again after a reference jump reopens the loop with FDIV placed early.
@cocotb.test()
async def close_order(dut):
    async def body(case, dut):
        plant = make_plant("tt")
        driver = await start(dut, plant)
        events = []
        watcher = cocotb.start_soon(watch_close(dut, driver, events))
        released = driver.released
        await until_acquire(driver, dut, released + 20e-6)
        place_fdiv(driver, plant, PLACED_LAG)
        await driver.run(released + 25e-6)
        case.check("locked", driver.values.get("lock") == 1)
        close_checks(case, "first close", events, plant, released)

        jump = plant.time
        plant.ref_period /= 1.03
        await driver.cycles(4)
        await until_acquire(driver, dut, jump + 20e-6)
        place_fdiv(driver, plant, -PLACED_LAG)
        await driver.run(jump + 32e-6)
        watcher.cancel()
        case.check("locked again", driver.values.get("lock") == 1)
        opened = next((event for event in events if event["name"] == "cp_en" and event["value"] == 0 and
                       event["time"] >= jump), None)
        raised = next((event for event in events if event["name"] == "pfd_clr" and event["value"] == 1 and
                       event["time"] >= jump), None)
        if case.check("loop reopened and clear raised", opened and raised, (opened, raised)):
            case.check("clear raised in QUIET, half a period before the pump is disabled",
                       abs(opened["time"] - raised["time"] - plant.ref_period / 2) < 2e-12 and raised["state"] == QUIET,
                       (round((opened["time"] - raised["time"]) * 1e9, 4), raised["state"]))
            close_checks(case, "second close", events, plant, raised["time"] + 1e-12)
        case.check("no unknown output", not driver.unknown, sorted(driver.unknown))
    await run_case("close_order", body, dut)


# Software may write CONTROL as soon as the register port works, while the VCO is still starting.
# The plant's VCO takes 1.9 us of the 2 us wait here, so an early search counts a dead divider.
@cocotb.test()
async def restart_in_start(dut):
    async def body(case, dut):
        await restart_during_start(case, dut, 3)
    await run_case("restart_in_start", body, dut)


# a write at the end of the START count, one cycle either side of it
@cocotb.test()
async def restart_at_start_end(dut):
    async def body(case, dut):
        for cycle in (START_CYCLES - 2, START_CYCLES - 1, START_CYCLES, START_CYCLES + 1):
            await restart_during_start(case, dut, cycle, f"write at cycle {cycle}: ")
    await run_case("restart_at_start_end", body, dut)


async def restart_during_start(case, dut, cycle, label=""):
    """Restart written `cycle` reference cycles after reset, with the VCO start at 1.9 us."""
    plant = make_plant("tt")
    plant.start = 1.9e-6
    driver = await start(dut, plant)
    released = driver.released
    await driver.cycles(cycle - 3)
    await driver.write(CONTROL, RESTART | 0b010)

    # search_start is a one-cycle pulse, so every falling edge is sampled
    searches = []
    while plant.time < released + 45e-6:
        await driver.cycles(0.5)
        if dut.search_start.value.is_resolvable and int(dut.search_start.value) == 1:
            searches.append(round((plant.time - released) / plant.ref_period, 1))
    case.check(label + "one search", len(searches) == 1, searches)
    case.check(label + "search after the start count", searches and
               START_CYCLES <= searches[0] <= START_CYCLES + 6, searches)

    locked = driver.first("lock", 1, released)
    lock_us = (locked - released) * 1e6 if locked else None
    case.figures[label + "lock_us"] = lock_us and round(lock_us, 2)
    case.check(label + "lock within the limit", locked is not None and lock_us <= LOCK_LIMIT_US, lock_us)
    case.check(label + "band nearest 3.192 GHz", driver.values.get("band") in expected_bands(plant),
               (driver.values.get("band"), sorted(expected_bands(plant))))
    case.check(label + "no calibration failure", not driver.ever("cal_fail", 1, released))
    case.check(label + "no loss of lock", not driver.ever("lol", 1, released))
    case.check(label + "no unknown output after reset", not driver.unknown, sorted(driver.unknown))


# lock time for the model bench, on the corner's own fitted bands
@cocotb.test()
async def lock_time(dut):
    async def body(case, dut):
        plant = make_plant("model")
        driver = await start(dut, plant)
        released = driver.released
        window = SETTINGS["lock_window_us"] * 1e-6
        # a failed search holds until restarted, so the run ends there
        while (driver.values.get("lock") != 1 and driver.values.get("cal_fail") != 1 and
               plant.time < released + window):
            await driver.run(plant.time + 1e-6)
        locked = driver.first("lock", 1, released)
        closed = driver.first("cp_en", 1, released)
        case.figures["locked"] = int(locked is not None)
        case.figures["lock_us"] = round((locked - released) * 1e6, 3) if locked else SETTINGS["lock_window_us"]
        if closed is not None:
            case.figures["search_us"] = round((closed - released) * 1e6, 3)
        case.figures["band"] = driver.values.get("band")
        case.check("locked within the run", locked is not None)
        case.check("no unknown output after reset", not driver.unknown, sorted(driver.unknown))
    await run_case("lock_time", body, dut)


# A reference that drifts past the top of the band leaves the loop slipping by less than one
# count a gate, so the count check alone sees it late and the width flag must catch it.
@cocotb.test()
async def slip_at_the_rail(dut):
    async def body(case, dut):
        plant = make_plant("tt")
        driver = await start(dut, plant)
        await driver.write(CONTROL, 0b000)
        await driver.run(driver.released + 22e-6)
        case.check("locked before the drift", driver.values.get("lock") == 1)
        top = plant.bands.frequency(driver.values["band"], plant.vdd)
        final = top * 1.0012 / 24
        slip = (1 - top / (24 * final)) * 256
        case.check("slip under one count a gate", slip < 1.0, round(slip, 3))
        began = plant.time
        railed = None
        for step in range(1, 161):
            plant.ref_period = 1 / (F_REF + (final - F_REF) * min(step, 100) / 100)
            await driver.run(plant.time + 0.1e-6)
            if railed is None and plant.v2 > plant.vdd - 0.01:
                railed = plant.time
        lost = driver.first("lol", 1, began)
        case.check("no lol while VTUNE tracks", lost is None or (railed is not None and lost > railed))
        case.check("VTUNE at the rail", railed is not None and plant.v2 > plant.vdd - 0.01, round(plant.v2, 3))
        case.check("lol within two gates of the rail", lost is not None and railed is not None and
                   lost - railed < 2 * 256 * plant.ref_period,
                   None if lost is None or railed is None else round((lost - railed) * 1e6, 2))
        case.check("lock dropped", driver.values.get("lock") == 0)
    await run_case("slip_at_the_rail", body, dut)
