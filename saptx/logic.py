"""Lane logic in Icarus through cocotb"""

import atexit
import json
import os
import random
import re
import shutil
import socket
import sys
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "saptx_logic"

PERIOD_PS = 3200

# register addresses
CONTROL, STATUS, PROFILE_SHORT, PROFILE_LONG, ZCAL, DCC, TIMEOUTS = range(7)

# sequencer states as the status register reports them
STATES = {0: "reset", 1: "bias", 2: "zcal", 3: "dcc", 4: "profile", 5: "ready", 6: "error"}
READY, ERROR = 5, 6


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise FileNotFoundError(f"no SystemVerilog sources in {RTL}")
    return sources


def read_parameter(text, name):
    """Value of an integer module parameter declared exactly once in SystemVerilog text."""
    found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1:
        raise ValueError(f"parameter {name} is declared {len(found)} times, expected once")
    return int(found[0])


def rtl_parameter(module, name):
    return read_parameter((RTL / f"{module}.sv").read_text(), name)


def read_profiles(text):
    """Return the reset profiles {"long": (pre, post), "short": (pre, post)} of the register block."""
    profiles = {
        "long": (read_parameter(text, "LONG_PRE"), read_parameter(text, "LONG_POST")),
        "short": (read_parameter(text, "SHORT_PRE"), read_parameter(text, "SHORT_POST")),
    }
    for name, (pre, post) in profiles.items():
        if not (0 <= pre <= 3 and 0 <= post <= 6):
            raise ValueError(f"{name} profile pre {pre} post {post} is outside 0..3 and 0..6")
    return profiles


PROFILES = read_profiles((RTL / "saptx_registers.sv").read_text())
BIAS_CYCLES = rtl_parameter("saptx_sequencer", "BIAS_CYCLES")
ZCAL_STEP_CYCLES = rtl_parameter("saptx_zcal", "STEP_CYCLES")
DCC_STEP_CYCLES = rtl_parameter("saptx_dcc", "STEP_CYCLES")
ZCAL_LIMIT = rtl_parameter("saptx_registers", "ZCAL_LIMIT")
DCC_LIMIT = rtl_parameter("saptx_registers", "DCC_LIMIT")
TRIM_OVERRIDE_MAX = rtl_parameter("saptx_registers", "TRIM_OVERRIDE_MAX")
STAGGER_CYCLES = rtl_parameter("saptx_ffe", "STAGGER_CYCLES")


@dataclass
class LoopResult:
    """Codes, loaded profile and status at the end of a bring-up; cycles of ph0 to ready or error, to 16."""
    trim_code: int
    dcc_code: int
    pre: int
    post: int
    main: int
    zcal_done: bool
    dcc_done: bool
    zcal_timeout: bool
    dcc_timeout: bool
    range_error: bool
    ready: bool
    cycles: int
    state: str


class SimulationError(RuntimeError):
    pass


# Simulator side, inside vvp


class _Link:
    """Line-per-message channel back to the Python process that started the simulation."""

    def __init__(self):
        self.socket = socket.socket(socket.AF_UNIX, socket.SOCK_STREAM)
        self.socket.connect(os.environ["SAPTX_LOGIC_LINK"])
        self.stream = self.socket.makefile("rw")
        self.settings = json.loads(self.ask({"settings": True}))

    def ask(self, message):
        self.stream.write(json.dumps(message) + "\n")
        self.stream.flush()
        line = self.stream.readline()
        if not line:
            raise SimulationError("the controlling process closed the link")
        return line.strip()

    def decide(self, kind, *arguments):
        return json.loads(self.ask({kind: list(arguments)}))

    def finish(self, record, **extra):
        self.ask({"result": record, **extra})
        self.stream.close()
        self.socket.close()


INPUTS = {
    "rst_n": 0, "word_en": 0, "data_word": 0, "address": 0, "write_data": 0, "write_enable": 0,
    "zcal_out": 0, "zcal_valid": 0, "dcd_out": 0, "dcd_valid": 0,
}
OUTPUTS = ["d", "read_data", "zcal_strobe", "zcal_extend", "trim_code", "dcd_chop", "dcd_strobe",
           "dcc_code", "en_pre", "en_post", "en_main", "bias_en", "status"]


def unknown_bits(dut):
    """Count the output bits that are x or z."""
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        count += sum(1 for bit in text.lower() if bit not in "01")
    return count


async def _cycles(count):
    await Timer(count * PERIOD_PS, unit="ps")


async def _start(dut):
    for name, value in INPUTS.items():
        getattr(dut, name).value = value
    Clock(dut.ph0, PERIOD_PS, unit="ps").start()
    await _cycles(4)
    await FallingEdge(dut.ph0)
    dut.rst_n.value = 1
    await _cycles(4)


async def write_register(dut, address, value):
    await FallingEdge(dut.ph0)
    dut.address.value = address
    dut.write_data.value = value
    dut.write_enable.value = 1
    await FallingEdge(dut.ph0)
    dut.write_enable.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ph0)
    dut.address.value = address
    await RisingEdge(dut.ph0)
    await FallingEdge(dut.ph0)
    return int(dut.read_data.value)


async def _comparator(dut, strobe, out, valid, code_of, decide, delay_ps):
    """Answer every strobe after a short delay, or never when the callable returns None."""
    while True:
        await RisingEdge(strobe)
        answer = decide(*code_of())
        if answer is not None:
            await Timer(delay_ps(), unit="ps")
            out.value = int(answer)
            await Timer(100, unit="ps")
            valid.value = 1
        await FallingEdge(strobe)
        valid.value = 0


def _control(enable=1, start=0, mode=0, long_profile=1, zcal_override=0, dcc_override=0):
    return enable | start << 1 | mode << 2 | long_profile << 4 | zcal_override << 5 | dcc_override << 6


def _count_ones(value):
    return bin(value).count("1")


async def loops_session(dut):
    link = _Link()
    settings = link.settings
    rng = random.Random(settings["seed"])
    await _start(dut)

    # Set the limits and the profile, then restart the sequence
    zcal_limit, dcc_limit = settings["zcal_limit"], settings["dcc_limit"]
    await write_register(dut, TIMEOUTS, zcal_limit | dcc_limit << 8)
    long_profile = 1 if settings["profile"] == "long" else 0
    await write_register(dut, CONTROL, _control(start=1, long_profile=long_profile,
                                                zcal_override=settings["trim_override"]))

    def zcal_code():
        extend = int(dut.zcal_extend.value)
        return (int(dut.trim_code.value) - (extend & 1) + (extend >> 1),)

    def dcd_code():
        return (int(dut.dcd_chop.value), dut.dcc_code.value.to_signed())

    # Answers come back between 0.2 and 1.4 ns after the strobe, asynchronous to ph0
    def delay_ps():
        return rng.randrange(200, 1400)

    cocotb.start_soon(_comparator(dut, dut.zcal_strobe, dut.zcal_out, dut.zcal_valid, zcal_code,
                                  lambda code: link.decide("zcal", code), delay_ps))
    cocotb.start_soon(_comparator(dut, dut.dcd_strobe, dut.dcd_out, dut.dcd_valid, dcd_code,
                                  lambda chop, code: link.decide("dcd", chop, code), delay_ps))

    # Wait for ready or the error state, a step of the slower loop at a time
    limit = BIAS_CYCLES + ZCAL_STEP_CYCLES * (zcal_limit + 2) + DCC_STEP_CYCLES * (dcc_limit + 2) + 256
    cycles = 0
    state = 0
    while cycles < limit:
        await _cycles(16)
        cycles += 16
        await ReadOnly()
        status = dut.status.value
        if not status.is_resolvable:
            break
        state = int(status) & 7
        if state in (READY, ERROR):
            break
    await FallingEdge(dut.ph0)

    unknown = unknown_bits(dut)
    if unknown:
        link.finish(None, unknown_bits=unknown)
        raise SimulationError(f"{unknown} output bits are unknown at the end of the bring-up")
    status = int(dut.status.value)
    result = {
        "trim_code": int(dut.trim_code.value),
        "dcc_code": dut.dcc_code.value.to_signed(),
        "pre": _count_ones(int(dut.en_pre.value)),
        "post": _count_ones(int(dut.en_post.value)),
        "main": _count_ones(int(dut.en_main.value)),
        "zcal_done": bool(status >> 3 & 1),
        "dcc_done": bool(status >> 4 & 1),
        "zcal_timeout": bool(status >> 5 & 1),
        "dcc_timeout": bool(status >> 6 & 1),
        "range_error": bool(status >> 7 & 1),
        "ready": bool(status >> 8 & 1),
        "state": STATES.get(status & 7, "unknown"),
        "cycles": cycles,
        "finished": state in (READY, ERROR),
    }
    link.finish(result)


async def datapath_session(dut):
    """Capture the serialiser, the PRBS modes, the register port and the profiles."""
    link = _Link()
    settings = link.settings
    await _start(dut)
    record = {}

    # Registers straight after reset
    record["reset_values"] = [await read_register(dut, address) for address in range(7)]

    # Write and read back every writable field
    record["written"] = []
    for address, value in settings["writes"]:
        await write_register(dut, address, value)
        record["written"].append(await read_register(dut, address))
    for address, value in settings["restore"]:
        await write_register(dut, address, value)

    # Comparators that trip at trim code 8 and dcc code 0
    def zcal_code():
        return (int(dut.trim_code.value),)

    def dcd_code():
        return (int(dut.dcd_chop.value), dut.dcc_code.value.to_signed())

    cocotb.start_soon(_comparator(dut, dut.zcal_strobe, dut.zcal_out, dut.zcal_valid, zcal_code,
                                  lambda code: int(code > 8), lambda: 500))
    cocotb.start_soon(_comparator(dut, dut.dcd_strobe, dut.dcd_out, dut.dcd_valid, dcd_code,
                                  lambda chop, code: int(code > 0) ^ chop, lambda: 500))

    # Profiles as the FFE enables show them once the lane is ready
    profiles = {}
    limit = BIAS_CYCLES + ZCAL_STEP_CYCLES * 16 + DCC_STEP_CYCLES * 16 + 256
    for name, long_profile in (("short", 0), ("long", 1)):
        await write_register(dut, CONTROL, _control(start=1, long_profile=long_profile))
        await _cycles(16)
        cycles = 16
        while cycles < limit and not int(dut.status.value) >> 8 & 1:
            await _cycles(16)
            cycles += 16
        profiles[name] = [int(dut.en_pre.value), int(dut.en_post.value), int(dut.en_main.value)]
    record["profiles"] = profiles

    # Serialiser and PRBS words, word_en on every second ph0 cycle
    async def capture(mode, words, count):
        await write_register(dut, CONTROL, _control(mode=mode))
        await FallingEdge(dut.ph0)
        outputs = []
        for k in range(2 * count):
            dut.word_en.value = (k % 2 == 0)
            dut.data_word.value = words[k // 2] if k // 2 < len(words) else 0
            await RisingEdge(dut.ph0)
            await ReadOnly()
            outputs.append(int(dut.d.value))
            await FallingEdge(dut.ph0)
        dut.word_en.value = 0
        return outputs

    words = settings["data_words"]
    record["data"] = await capture(0, words, len(words))
    record["prbs7"] = await capture(1, [], settings["prbs_words"])
    record["prbs31"] = await capture(2, [], settings["prbs_words"])
    record["unknown_bits"] = unknown_bits(dut)
    link.finish(record)


async def override_session(dut):
    """Write every override code, highest first, with the trim override on, and read back the register,
    the status and the trim code."""
    link = _Link()
    await _start(dut)
    await write_register(dut, CONTROL, _control(enable=0, zcal_override=1))
    record = {"codes": []}
    for code in range(15, -1, -1):
        await write_register(dut, ZCAL, code << 8)
        stored = await read_register(dut, ZCAL)
        status = await read_register(dut, STATUS)
        record["codes"].append({"written": code, "stored": stored >> 8 & 15, "clamped": bool(status >> 9 & 1),
                                "trim_code": int(dut.trim_code.value)})
    link.finish(record)


async def _watch(dut, clock, log):
    """Log the cycle, the FFE enables and the status on every ph0 edge where one of them changes."""
    last = None
    while True:
        await RisingEdge(dut.ph0)
        await ReadOnly()
        clock["cycle"] += 1
        values = [dut.en_pre.value, dut.en_post.value, dut.en_main.value, dut.status.value]
        now = [int(value) if value.is_resolvable else -1 for value in values]
        if now != last:
            log.append([clock["cycle"], *now])
            last = now


async def _wait_for_state(dut, states, limit):
    cycles = 0
    while cycles < limit:
        await _cycles(16)
        cycles += 16
        if int(dut.status.value) & 7 in states:
            return True
    return False


async def ramp_session(dut):
    """Turn the segments on and off through bring-up, disable, start, a failed bring-up and the override."""
    link = _Link()
    settings = link.settings
    await _start(dut)
    log, marks, clock = [], {}, {"cycle": 0}
    cocotb.start_soon(_watch(dut, clock, log))
    answers = {"zcal": lambda code: int(code > 8)}

    def zcal_code():
        return (int(dut.trim_code.value),)

    def dcd_code():
        return (int(dut.dcd_chop.value), dut.dcc_code.value.to_signed())

    cocotb.start_soon(_comparator(dut, dut.zcal_strobe, dut.zcal_out, dut.zcal_valid, zcal_code,
                                  lambda code: answers["zcal"](code), lambda: 500))
    cocotb.start_soon(_comparator(dut, dut.dcd_strobe, dut.dcd_out, dut.dcd_valid, dcd_code,
                                  lambda chop, code: int(code > 0) ^ chop, lambda: 500))
    limit = BIAS_CYCLES + ZCAL_STEP_CYCLES * 16 + DCC_STEP_CYCLES * 16 + 16 * STAGGER_CYCLES + 256

    async def step(name, address, value, states=None, settle=32):
        marks[name] = clock["cycle"]
        await write_register(dut, address, value)
        if states is not None and not await _wait_for_state(dut, states, limit):
            raise SimulationError(f"the lane did not reach state {states} after {name}")
        if settle:
            await _cycles(settle)

    # Bring up with a profile that uses every bank, then disable, enable and restart
    pre, post = settings["profile"]
    await step("profile", PROFILE_LONG, post << 4 | pre, settle=0)
    await step("bring_up", CONTROL, _control(start=1), (READY,))
    await step("disable", CONTROL, _control(enable=0))
    await step("enable", CONTROL, _control(), (READY,))
    await step("start", CONTROL, _control(start=1), settle=8)

    # A reference that reads open ends the bring-up in the error state
    answers["zcal"] = lambda code: 0
    await step("failed", CONTROL, _control(start=1), (ERROR,))

    # The trim override runs the segments in the error state
    await step("override_on", CONTROL, _control(zcal_override=1), settle=24 * STAGGER_CYCLES)
    await step("override_off", CONTROL, _control())
    link.finish({"log": log, "marks": marks})


async def reset_session(dut):
    """Count unknown output bits during reset and after its release."""
    link = _Link()
    for name, value in INPUTS.items():
        getattr(dut, name).value = value
    Clock(dut.ph0, PERIOD_PS, unit="ps").start()
    await _cycles(4)
    await ReadOnly()
    during = unknown_bits(dut)
    await FallingEdge(dut.ph0)
    dut.rst_n.value = 1
    await _cycles(8)
    await ReadOnly()
    after = unknown_bits(dut)
    bits = sum(len(getattr(dut, name).value) for name in OUTPUTS)
    link.finish({"during_reset": during, "after_reset": after, "outputs": OUTPUTS, "bits": bits})


# Register the sessions as tests only inside a simulation that this module started
if os.environ.get("SAPTX_LOGIC_LINK"):
    for _session in (loops_session, datapath_session, override_session, ramp_session, reset_session):
        globals()[_session.__name__] = cocotb.test()(_session)


# Controlling side, in the caller's process


_build = {}


def _build_folder():
    """Compile the RTL once per process into a private folder, kept in $SIGNOFF_DIR when a bench runs."""
    if "folder" not in _build:
        from cocotb_tools.runner import get_runner
        bench_folder = os.environ.get("SIGNOFF_DIR")
        folder = Path(tempfile.mkdtemp(prefix="saptx-logic-", dir=bench_folder))
        if not bench_folder:
            atexit.register(shutil.rmtree, folder, True)

        # Keep the link sockets in a short path, because a socket's path is limited to about 100 bytes
        links = Path(tempfile.mkdtemp(prefix="saptx-link-"))
        atexit.register(shutil.rmtree, links, True)
        _build["links"] = links
        runner = get_runner("icarus")
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=folder / "build",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
        if not (folder / "build" / "sim.vvp").exists():
            raise SimulationError(f"Icarus did not build the RTL, see {folder / 'build.log'}")
        _build["folder"] = folder
        _build["runner"] = runner
        _build["runs"] = 0
    return _build["folder"]


def simulate(session, settings, answer=None):
    """Run one cocotb session of the RTL, answering its questions, and return its result record."""
    from cocotb_tools.runner import get_results

    folder = _build_folder()
    _build["runs"] += 1
    run = folder / f"run{_build['runs']}"
    run.mkdir()
    path = _build["links"] / f"run{_build['runs']}"
    server = socket.socket(socket.AF_UNIX, socket.SOCK_STREAM)
    server.bind(str(path))
    server.listen(1)
    server.settimeout(0.05)

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    outcome = {}

    def run_simulator():
        try:
            outcome["xml"] = _build["runner"].test(
                test_module="saptx.logic", hdl_toplevel=TOP, testcase=f"{session}_session",
                build_dir=folder / "build", test_dir=run, seed=settings.get("seed", 1),
                extra_env={"SAPTX_LOGIC_LINK": str(path)}, log_file=run / "sim.log")
        except BaseException as error:
            outcome["error"] = error

    thread = threading.Thread(target=run_simulator)
    thread.start()
    result = None
    connection = stream = None
    try:
        while connection is None and thread.is_alive():
            try:
                connection, _ = server.accept()
            except socket.timeout:
                pass
        if connection is not None:
            connection.settimeout(None)
            stream = connection.makefile("rw")
            for line in stream:
                message = json.loads(line)
                if "settings" in message:
                    reply = settings
                elif "result" in message:
                    result = message
                    reply = True
                elif "zcal" in message:
                    reply = _answer(answer, "zcal", message["zcal"])
                elif "dcd" in message:
                    reply = _answer(answer, "dcd", message["dcd"])
                else:
                    raise SimulationError(f"unexpected message from the simulation: {line.strip()}")
                stream.write(json.dumps(reply) + "\n")
                stream.flush()
    finally:
        # Closing the link ends a simulation that still waits for an answer
        for end in (stream, connection):
            if end is not None:
                end.close()
        server.close()
        thread.join()

    log = run / "sim.log"
    tail = log.read_text()[-2000:] if log.exists() else "(no log)"
    if "error" in outcome:
        raise SimulationError(f"the {session} simulation failed: {outcome['error']}\n{tail}")
    failed = None
    try:
        _, failed = get_results(outcome["xml"])
    except (KeyError, RuntimeError) as error:
        raise SimulationError(f"the {session} simulation left no results: {error}\n{tail}")
    if failed:
        raise SimulationError(f"the {session} simulation failed\n{tail}")
    if result is None or result.get("result") is None:
        raise SimulationError(f"the {session} simulation returned no result\n{tail}")
    return result["result"]


def _answer(answer, kind, arguments):
    if answer is None:
        raise SimulationError(f"the simulation asked a {kind} comparator, but none was given")
    value = answer(kind, *arguments)
    if value is None:
        return None
    if value not in (0, 1):
        raise ValueError(f"the {kind} comparator answered {value!r} for {arguments}, expected 0, 1 or None")
    return int(value)


def run_loops(zcal_decide, dcd_decide, *, zcal_timeout=None, dcc_timeout=None, profile="long", seed=1,
              trim_override=False):
    """Bring the lane logic up in Icarus with its comparators answered by Python callables.

    zcal_decide(code) -> 1 when the replica leg reads above the reference at that trim code, 0 below,
    None for a comparator that never answers. The range check also asks one LSB beyond the ends of
    the trim range (code -1 and 16), where the replica's extension leg is switched in.
    dcd_decide(chop, code) -> the detector comparator's output pin for chopper phase 0 or 1 and
    signed dcc code -32..31, or None. In phase 0 a 1 means the corrected duty reads above 50%; the
    chopper swaps the detector's inputs in phase 1, so there a 1 means it reads below.
    zcal_timeout and dcc_timeout are the limits in loop steps (None keeps the reset values).
    trim_override sends the register's trim code in place of the search's.
    """
    if profile not in PROFILES:
        raise ValueError(f"profile {profile!r} is not one of {sorted(PROFILES)}")
    for name, limit in (("zcal_timeout", zcal_timeout), ("dcc_timeout", dcc_timeout)):
        if limit is not None and not 0 < limit < 256:
            raise ValueError(f"{name} {limit} must be 1 to 255 loop steps")
    settings = {
        "seed": seed,
        "profile": profile,
        "zcal_limit": ZCAL_LIMIT if zcal_timeout is None else zcal_timeout,
        "dcc_limit": DCC_LIMIT if dcc_timeout is None else dcc_timeout,
        "trim_override": int(bool(trim_override)),
    }

    def answer(kind, *arguments):
        return zcal_decide(*arguments) if kind == "zcal" else dcd_decide(*arguments)

    record = simulate("loops", settings, answer)
    if not record["finished"]:
        raise SimulationError(f"the bring-up neither reached ready nor the error state in {record['cycles']} cycles")
    fields = {name: record[name] for name in LoopResult.__dataclass_fields__}
    return LoopResult(**fields)
