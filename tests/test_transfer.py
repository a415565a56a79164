# Tests of the level-transfer model

import cmath
import math
import re
import subprocess

import pytest

from model import coding, transfer

BALUN = transfer.read_balun()
OMEGA = 2 * math.pi * transfer.FREQUENCY


def equal_stage(active_ohm=4.5, parked_ohm=4.5, sources=(1.5, 1.5, 1.5)):
    return transfer.Stage([transfer.Way(source, active_ohm, parked_ohm) for source in sources], BALUN)


def signed_errors(stage):
    """Deviation of every level from the endpoint line, in LSB, with its sign."""
    amplitudes = {code: abs(value) for code, value in stage.levels().items()}
    step = (amplitudes[coding.LEVELS] - amplitudes[0]) / coding.LEVELS
    return {code: (amplitude - amplitudes[0] - step * code) / step for code, amplitude in amplitudes.items()}


def test_balun_loops_match_the_bench_balun_by_hand():
    print("checking the loops read from benches/balun.spice and two package pins against their element values")

    def capacitor(farads, bleed):
        return 1 / (1j * OMEGA * farads + 1 / bleed)

    pins = 2 * (0.1 + 1j * OMEGA * 0.5e-9)
    primary = 2 * (capacitor(4.523e-12, 100e3) + 0.352) + 1j * OMEGA * 3.0e-9 + 3.77 + pins
    secondary = 1j * OMEGA * 0.9075e-9 + 1.140 + capacitor(11.63e-12, 100e3) + 0.137
    mutual = 1j * OMEGA * 0.8 * math.sqrt(3.0e-9 * 0.9075e-9)
    assert BALUN.primary.impedance == pytest.approx(primary, abs=1e-9)
    assert BALUN.secondary.impedance == pytest.approx(secondary, abs=1e-9)
    assert BALUN.mutual == pytest.approx(mutual, abs=1e-9)
    assert (BALUN.primary.sense, BALUN.secondary.sense, BALUN.ways) == (1, 1, 3)


def test_loop_equations_agree_with_an_ac_run_of_the_balun(tmp_path):
    print("solving two ways driving and one parked in ngspice at 2.0 GHz")
    ways = [transfer.Way(1.5 * cmath.exp(0.35j), 4.5, 2.0), transfer.Way(1.0, 2.0, 2.5),
            transfer.Way(1.4 * cmath.exp(-0.17j), 4.7, 1.0)]
    resistances = [4.5, 2.5, 4.7]
    lines = ["Balun at the carrier", f".include {transfer.BALUN}",
             "xbalun b0 c0 b1 c1 b2 c2 lp ln balun", "rload_p lp 0 12.5", "rload_n ln 0 12.5"]
    # bond wires of the package, without the pads that the model leaves across the bridges
    for index in range(3):
        for side, far in (("p", "b"), ("n", "c")):
            lines += [f"rpin{index}{side} {side}{index} w{side}{index} 0.1",
                      f"lpin{index}{side} w{side}{index} {far}{index} 0.5n"]
    for index, (way, ohms) in enumerate(zip(ways, resistances)):
        source = way.source if index != 1 else 0
        lines += [f"v{index} s{index} n{index} dc 0 ac {abs(source)} {math.degrees(cmath.phase(source))}",
                  f"r{index} s{index} p{index} {ohms}", f"rg{index} n{index} 0 1e9"]
    lines += [".ac lin 1 2g 2g", ".control", "run", "let out = v(lp) - v(ln)", "let re = real(out)",
              "let im = imag(out)", 'echo "load = $&re $&im"', ".endc", ".end"]
    (tmp_path / "balun_ac.cir").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "balun_ac.cir"], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"load = (\S+) (\S+)", result.stdout)
    assert result.returncode == 0 and match, result.stdout + result.stderr
    expected = complex(float(match.group(1)), float(match.group(2)))
    assert transfer.Stage(ways, BALUN).load_voltage({0, 2}) == pytest.approx(expected, rel=1e-5)


def test_equal_ways_give_the_ideal_staircase():
    print("equal ways, active resistance equal to parked")
    stage = equal_stage()
    levels = stage.levels()
    full = levels[coding.LEVELS]
    for code, value in levels.items():
        assert value == pytest.approx(full * code / coding.LEVELS, abs=1e-12)
    assert transfer.level_error_lsb({code: abs(value) for code, value in levels.items()})[0] < 1e-9


@pytest.mark.parametrize("weak", [0, 2])
def test_a_weak_way_moves_exactly_the_levels_that_use_it(weak):
    print(f"way {weak} made 2% weak")
    sources = [1.5, 1.5, 1.5]
    sources[weak] *= 0.98
    ideal = equal_stage().levels()
    levels = equal_stage(sources=sources).levels()
    one_way = ideal[coding.LEVELS] / coding.WAYS
    for code in ideal:
        count = coding.slot_counts(code)[weak]
        # every slot that the way drives loses 2% of one way's output
        expected = -0.02 * one_way * count / coding.SLOTS
        assert levels[code] - ideal[code] == pytest.approx(expected, abs=1e-12)
        if count == 0:
            assert levels[code] == ideal[code]


@pytest.mark.parametrize("weak", [0, 2])
def test_a_weak_way_leaves_the_levels_without_it_when_parked_differs(weak):
    sources = [1.5, 1.5, 1.5]
    sources[weak] *= 0.98
    ideal = equal_stage(4.5, 2.5).levels()
    levels = equal_stage(4.5, 2.5, sources).levels()
    for code in ideal:
        if coding.slot_counts(code)[weak]:
            assert abs(levels[code]) < abs(ideal[code])
        else:
            assert levels[code] == ideal[code]


def hand_level(balun, ways_on, active_ohm, parked_ohm, source):
    """Load voltage with `ways_on` of three equal ways driving, the primaries eliminated by hand.

    I_k = (E_k - M' I_s) / Z_k into the secondary loop gives
    V = R_L M' sum(E_k / Z_k) / (n Zs + R_L - M'^2 sum(1 / Z_k)).
    """
    active = balun.primary.impedance + active_ohm
    parked = balun.primary.impedance + parked_ohm
    mutual = balun.mutual
    drive = ways_on * source / active
    loading = ways_on / active + (3 - ways_on) / parked
    return balun.load_ohm * mutual * drive / (3 * balun.secondary.impedance + balun.load_ohm - mutual ** 2 * loading)


def less_tuned(balun, reactance):
    """The balun with the primary loop's reactance set to `reactance` ohm."""
    primary = transfer.Loop(complex(balun.primary.impedance.real, reactance), balun.primary.winding, balun.primary.sense)
    return transfer.Balun(primary, balun.secondary, balun.mutual, balun.ways, balun.load_ohm)


# The bench balun cancels 60% of each primary's reactance, where a small difference between active and parked
# resistance hardly moves the transfer and 2.4 ohm bows it slightly upwards. With 25 ohm of primary reactance
# left, the parked ways load the secondary more as their resistance rises, and the same difference bows it down.
@pytest.mark.parametrize("reactance, bow", [(None, (0.02266, 0.02925)), (25.0, (-0.10484, -0.10360))])
def test_parked_above_active_bows_the_constant_envelope_levels_as_by_hand(reactance, bow):
    balun = BALUN if reactance is None else less_tuned(BALUN, reactance)
    print(f"parked resistance 2.4 ohm above the active one, primary reactance {balun.primary.impedance.imag:.2f} ohm")
    stage = transfer.Stage([transfer.Way(1.5, 4.5, 6.9)] * 3, balun)
    levels = stage.levels()
    hand = {code: abs(hand_level(balun, code // 6, 4.5, 6.9, 1.5)) for code in (6, 12, 18)}
    for code in hand:
        assert abs(levels[code]) == pytest.approx(hand[code], rel=1e-12)
    errors = signed_errors(stage)
    for code, expected in zip((6, 12), bow):
        by_hand = (hand[code] - hand[18] * code / 18) / (hand[18] / 18)
        assert errors[code] == pytest.approx(by_hand, abs=1e-9)
        assert errors[code] == pytest.approx(expected, abs=1e-5)


def test_sources_reproduce_the_way_alone_readings():
    readings = [0.60 * cmath.exp(0.3j), 0.61 * cmath.exp(0.31j), 0.595 * cmath.exp(0.29j)]
    stage = transfer.from_readings(readings, [4.6, 4.7, 4.5], [2.6, 2.5, 2.7], BALUN)
    for way, reading in enumerate(readings):
        assert stage.load_voltage({way}) == pytest.approx(reading, abs=1e-12)
    # at l = 6 every slot holds one way alone, so the frame is their mean
    assert stage.fundamental(6) == pytest.approx(sum(readings) / 3, abs=1e-12)


@pytest.mark.parametrize("way", [
    (None, 4.5, 2.5), (1.5, None, 2.5), (1.5, 4.5, None), (1.5, 0.0, 2.5), (1.5, 4.5, -1.0),
    (1.5, math.nan, 2.5), (0.0, 4.5, 2.5)])
def test_a_missing_or_non_positive_parameter_fails(way):
    with pytest.raises(transfer.ModelError):
        transfer.Way(*way)


@pytest.mark.parametrize("readings, active, parked", [
    ([0.6, None, 0.6], [4.5] * 3, [2.5] * 3),
    ([0.6, 0.6], [4.5] * 3, [2.5] * 3),
    ([0.6] * 3, [4.5, 4.5, 0.0], [2.5] * 3),
    ([0.6] * 3, [4.5] * 3, [2.5, math.nan, 2.5])])
def test_the_model_fails_without_every_reading_and_resistance(readings, active, parked):
    with pytest.raises(transfer.ModelError):
        transfer.from_readings(readings, active, parked, BALUN)


@pytest.mark.parametrize("levels, worst", [
    ({0: 0.0, 1: 1.2, 2: 2.0, 3: 3.0}, (0.2, 1)),
    ({0: 0.0, 1: 1.0, 2: 1.7, 3: 3.0}, (0.3, 2))])
def test_level_error_finds_the_worst_level_in_either_place(levels, worst):
    error, level = transfer.level_error_lsb(levels)
    assert (round(error, 9), level) == worst


def test_level_error_fails_on_too_few_or_falling_levels():
    with pytest.raises(transfer.ModelError):
        transfer.level_error_lsb({0: 0.0, 18: 1.0})
    with pytest.raises(transfer.ModelError):
        transfer.level_error_lsb({0: 1.0, 9: 0.5, 18: 0.0})


def test_a_broken_balun_fails(tmp_path):
    text = transfer.BALUN.read_text()
    for broken in (text.replace("kx lpri lsec 0.8", ""), text.replace("4.523p", "4.523x7"),
                   text.replace("xt2 p2 n2 s12 ln balun_way", "xt2 p2 n2 s12 s23 balun_way")):
        path = tmp_path / "balun.spice"
        path.write_text(broken)
        with pytest.raises(transfer.ModelError):
            transfer.read_balun(path)
    with pytest.raises(transfer.ModelError):
        transfer.read_balun(tmp_path / "missing.spice")


def test_a_broken_or_missing_package_fails(tmp_path):
    print("reading packages with a bond wire cut, an element the model does not take, and no file")
    text = transfer.PACKAGE.read_text()
    for broken in (text.replace("lbond bond board 0.5n", "lbond bond open 0.5n"),
                   text.replace("rbond pin bond 0.1", "rbond pin bond 0.1\nvprobe bond 0 0")):
        path = tmp_path / "package.spice"
        path.write_text(broken)
        with pytest.raises(transfer.ModelError):
            transfer.read_package(path)
    with pytest.raises(transfer.ModelError):
        transfer.read_balun(package=tmp_path / "missing.spice")
    assert transfer.read_package() == pytest.approx(0.1 + 1j * OMEGA * 0.5e-9, abs=1e-12)


def test_state_factors_move_only_the_slots_with_that_many_ways():
    print("equal ways, a 2% droop and 5 deg of delay with three ways driving, 1% droop with two")
    turn = cmath.exp(-1j * math.radians(5))
    plain = equal_stage().levels()
    ways = [transfer.Way(1.5, 4.5, 4.5, {2: 0.99, 3: 0.98 * turn}) for _ in range(3)]
    stage = transfer.Stage(ways, BALUN)
    levels = stage.levels()
    # l = 6 has one way in every slot, l = 12 two and l = 18 three
    assert levels[6] == pytest.approx(plain[6], rel=1e-12)
    assert levels[12] == pytest.approx(0.99 * plain[12], rel=1e-12)
    assert levels[18] == pytest.approx(0.98 * turn * plain[18], rel=1e-12)
    assert math.degrees(cmath.phase(levels[18] / plain[18])) == pytest.approx(-5, abs=1e-9)


def test_state_factors_must_leave_the_way_alone_and_be_finite():
    for states in ({1: 0.98}, {3: math.nan}, {2: 0}, {3: None}):
        with pytest.raises(transfer.ModelError):
            transfer.Way(1.5, 4.5, 4.5, states)
    with pytest.raises(transfer.ModelError):
        transfer.from_readings([0.6] * 3, [4.5] * 3, [4.5] * 3, BALUN, states=[{}, {}])
