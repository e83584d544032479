import os
import re
import tomllib

import pytest

from flonda_meas import model_bench, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def config():
    with open(os.path.join(ROOT, "signoff", "flonda.toml"), "rb") as handle:
        return tomllib.load(handle)


def expanded(path, seen=None):
    """Deck text with its $ROOT includes inlined."""
    seen = seen or set()
    if path in seen:
        raise AssertionError(f"include loop at {path}")
    seen.add(path)
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
            if match:
                lines.append(expanded(os.path.join(ROOT, match.group(1)), seen))
            else:
                lines.append(line)
    return "".join(lines)


DECKS = [bench["deck"] for bench in config()["bench"] if "deck" in bench]
POSTS = {bench["deck"]: bench.get("post", "") for bench in config()["bench"] if "deck" in bench}
ANALYSES = ("op", "ac", "dc", "tran", "noise", "foreach")
REST_CHECKED = ("ac", "quiescent", "thd", "tgain", "idd", "func", "tracking", "absent")


def control(text):
    """Commands of the deck's control block, without comments."""
    block = re.search(r"^\.control\n(.*?)^\.endc", text, re.MULTILINE | re.DOTALL)
    assert block, "no control block"
    return [line.strip() for line in block.group(1).splitlines() if line.strip() and not line.startswith("*")]


SOURCE_MODEL = [
    r"^rbias ibias 0 1t$", r"^cbias ibias 0 1p$",
    r"^rdc idc 0 1t$", r"^cdc idc 0 1p$",
    r"^rsen iin 0 100g$", r"^csen iin 0 2p$",
    r"^rtst itst 0 100g$", r"^ctst itst 0 5p$",
    r"^rtest testd test 1k$",
    r"^xload iload iload vload vload sky130_fd_pr__pfet_01v8 ", r"^cload iout 0 0\.1p$", r"^vmout iload iout 0$",
    r"^rpad padn padv 1k$", r"^cpad padn 0 5p$",
    r"^bbias 0 ibiasm i=\{ibias27\}\*\(temper\+273\.15\)/300\.15\*\(1-\{ramp\}\+\{ramp\}\*min\(1, time/\{tramp\}\)\)"
    r"\*\(1-min\(1, max\(0, \(time-\{ibias_off\}\)/10u\)\)\+min\(1, max\(0, \(time-\{ibias_on\}\)/10u\)\)\)$",
    r"^bdc 0 idcm i=\{idc\}\*\(1-\{ramp\}\+\{ramp\}\*min\(1, time/\{tramp\}\)\)"
    r"\*\(1-min\(1, max\(0, \(time-\{idc_off\}\)/10u\)\)\+min\(1, max\(0, \(time-\{idc_on\}\)/10u\)\)\)$",
    r"^vmbias ibiasm ibias 0$", r"^vmdc idcm idc 0$",
]


def test_every_locked_bench_has_a_deck():
    names = {bench["name"] for bench in config()["bench"]}
    for name in ("ac1k", "ac8k", "ac250", "quiescent", "thd", "tgain", "idd", "func", "stab", "startup"):
        assert name in names


@pytest.mark.parametrize("deck", DECKS)
def test_deck_uses_the_bench_source_model(deck):
    text = expanded(os.path.join(ROOT, deck))
    for pattern in SOURCE_MODEL:
        assert re.search(pattern, text, re.MULTILINE), f"{deck}: no line matching {pattern}"


@pytest.mark.parametrize("deck", DECKS)
def test_deck_runs_one_thread(deck):
    assert "set num_threads=1" in expanded(os.path.join(ROOT, deck))


@pytest.mark.parametrize("deck", DECKS)
def test_deck_has_a_title_and_no_own_models(deck):
    with open(os.path.join(ROOT, deck)) as handle:
        first = handle.readline()
    assert first.startswith("* ")
    text = expanded(os.path.join(ROOT, deck))
    assert ".lib " not in text.lower()


@pytest.mark.parametrize("deck", DECKS)
def test_deck_sets_absent_windows_after_the_defaults(deck):
    lines = expanded(os.path.join(ROOT, deck)).splitlines()
    windows = [index for index, line in enumerate(lines)
               if line.lower().startswith(".param") and re.search(r"\b(ibias|idc)_(off|on)\s*=", line)]
    assert windows, f"{deck}: no absent windows"
    default = windows[0]
    assert lines[default] == ".param ibias_off=1e3 ibias_on=1e3 idc_off=1e3 idc_on=1e3", deck
    assert all(index > default for index in windows[1:]), deck


@pytest.mark.parametrize("deck", DECKS)
def test_deck_from_an_operating_point_records_the_rest_current(deck):
    commands = control(expanded(os.path.join(ROOT, deck)))
    analyses = [index for index, line in enumerate(commands) if line.split()[0] in ANALYSES]
    first = commands[analyses[0]]
    if first != "op" and not (first.startswith("tran ") and "uic" not in first and POSTS[deck].split()[-1] in REST_CHECKED):
        return
    following = analyses[1] if len(analyses) > 1 else len(commands)
    between = commands[analyses[0] + 1:following]
    # a transient without uic starts at the operating point, its first sample
    rest = "let rest = 1e9*i(vmout)" if first == "op" else "let rest = 1e9*i(vmout)[0]"
    assert rest in between, deck
    assert 'echo "iout_rest_na $&rest" > op.txt' in between, deck
    assert POSTS[deck].split()[-1] in REST_CHECKED, deck


def test_tracking_deck_records_the_rest_and_bias_of_each_setting():
    commands = control(expanded(os.path.join(ROOT, "benches", "tracking.sp")))
    ops = [index for index, line in enumerate(commands) if line == "op"]
    assert len(ops) == 2
    for start, setting, stop in ((ops[0], "1k", ops[1]), (ops[1], "8k", len(commands))):
        between = commands[start + 1:stop]
        rest = "iout_rest_na" if setting == "1k" else "iout_rest_8k_na"
        assert f'echo "{rest} $&rest" {">" if setting == "1k" else ">>"} op.txt' in between
        assert f'echo "ibias_{setting} $&i(vmbias)" >> op.txt' in between
        assert f'wrdata response_{setting}.txt mag' in between
    assert commands[ops[1] - 2:ops[1]] == ["alterparam ibias27 = 16.90n", "reset"]


def test_func_deck_gives_its_three_tones_one_amplitude_and_the_measured_peak():
    commands = control(expanded(os.path.join(ROOT, "benches", "func.sp")))
    amplitudes = {line.split()[1]: line.split()[-1] for line in commands
                  if re.match(r"alterparam tone\d?_amp = ", line)}
    assert set(amplitudes) == {"tone_amp", "tone2_amp", "tone3_amp"}
    assert len(set(amplitudes.values())) == 1
    for mode in ("normal", "test"):
        assert f"alterparam tone_freq = $f0_{mode}" in commands
        assert f'echo "f0_{mode} $f0_{mode}" >> op.txt' in commands
        assert f"let f10 = 10*$f0_{mode}" in commands and f"let f01 = $f0_{mode}/10" in commands


def harness_parameters():
    """Parameters that the harness's lines use and leave to the deck."""
    with open(os.path.join(ROOT, "benches", "harness.sp")) as handle:
        text = handle.read()
    used = set()
    for expression in re.findall(r"\{([^}]*)\}", text):
        used.update(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression))
    own = set(re.findall(r"\b(\w+)\s*=", "".join(re.findall(r"^\.param .*$", text, re.MULTILINE))))
    return used - own - {"vdd"}


def defined(text):
    """Names that the .param lines of a deck define."""
    lines = [line for line in text.splitlines() if line.lower().startswith(".param")]
    return set(re.findall(r"\b(\w+)\s*=", " ".join(lines)))


def test_harness_parameters_are_known():
    assert {"ibias27", "tone_amp", "tone2_freq", "tone3_amp", "tone3_freq", "test_time"} <= harness_parameters()


@pytest.mark.parametrize("deck", DECKS)
def test_deck_defines_every_harness_parameter(deck):
    missing = harness_parameters() - defined(expanded(os.path.join(ROOT, deck)))
    assert not missing, f"{deck}: no .param for " + ", ".join(sorted(missing))


def test_written_decks_define_every_harness_parameter():
    values = {name: 1.0 for name in model_bench.PARAMETERS}
    texts = {"model bench": model_bench.stimulus(2.113e-9),
             "trim": trim.pad_deck("header.spice", "flonda.osdi", values, 2.113e-9, "low")}
    for name, text in texts.items():
        missing = harness_parameters() - defined(text)
        assert not missing, f"{name}: no .param for " + ", ".join(sorted(missing))


def test_top_level_puts_no_multiplier_on_own_cells():
    with open(os.path.join(ROOT, "flonda.spice")) as handle:
        for line in handle:
            if line.lower().startswith("x") and "flonda" in line:
                assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
