import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "kabru_decoder.sv", ROOT / "tests" / "benches" / "kabru_decoder_tb.sv"]
SEQUENCES = ROOT / "tests" / "cases" / "decoder_sequences.txt"

ODD_TAPS = 0b0101010
PHASES = 14

# code after the clock edge n reflects the samples taken at edges n - 2 and n - 1
LATENCY = 1
RESET_ROWS = 2
START_ROWS = 8


def valid_state(phase):
    if phase <= 7:
        return (1 << phase) - 1
    return 0x7F & ~((1 << (phase - 7)) - 1)


def reference_phase(y):
    distances = [bin(y ^ valid_state(phase)).count("1") for phase in range(PHASES)]
    return distances.index(min(distances))


def taps_for(y):
    return y ^ ODD_TAPS


def expected_codes(rows):
    """Register-level reference: free-running samplers, asynchronous clear, two-clock release, code 0 until fill is 2."""
    release = [False, False]
    sampled = previous = None
    fill = 0
    code = 0
    codes = []
    for en, taps in rows:
        current = None if sampled is None else reference_phase(sampled ^ ODD_TAPS)
        if not en:
            release = [False, False]
            fill = 0
            code = 0
        else:
            if release[1]:
                code = (current - previous) % PHASES if fill == 2 else 0
                fill = min(fill + 1, 2)
            release = [True, release[0]]
        previous = current
        sampled = taps
        codes.append(code)
    return codes


def load_sequences():
    sequences = []
    for line in SEQUENCES.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, phases, advances = (field.strip() for field in line.split("|"))
        phases = [int(phase) for phase in phases.split()]
        advances = [int(advance) for advance in advances.split()]
        sequences.append(pytest.param(phases, advances, id=name))
    assert sequences, f"no sequences in {SEQUENCES}"
    return sequences


@pytest.fixture(scope="session")
def simulator(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path_factory.mktemp("decoder") / "kabru_decoder_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "kabru_decoder_tb", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True,
    )
    if build.returncode != 0 or not image.exists():
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")

    def simulate(rows, folder):
        stimulus = folder / "stimulus.txt"
        result = folder / "codes.txt"
        stimulus.write_text("".join(f"{en} {taps:02x}\n" for en, taps in rows))
        run = subprocess.run(
            ["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+result={result}"],
            capture_output=True, text=True,
        )
        if run.returncode != 0 or not result.exists():
            pytest.fail(f"vvp failed:\n{run.stdout}{run.stderr}")
        lines = [line.split() for line in result.read_text().splitlines()]
        assert len(lines) == len(rows), f"{len(lines)} results for {len(rows)} clocks"
        before = [int(line[0]) for line in lines]
        codes = [int(line[1]) for line in lines]

        # en low must clear code before the next rising edge
        held = [0] + codes[:-1]
        assert before == [code if en else 0 for (en, _), code in zip(rows, held)]
        return codes

    return simulate


def start(y):
    return [(0, taps_for(y))] * RESET_ROWS + [(1, taps_for(y))] * START_ROWS


# reference model

def test_reference_valid_states():
    states = [valid_state(phase) for phase in range(PHASES)]
    assert states[:3] == [0b0000000, 0b0000001, 0b0000011]
    assert states[7:9] == [0b1111111, 0b1111110]
    assert states[13] == 0b1000000
    assert len(set(states)) == PHASES
    for phase, y in enumerate(states):
        assert reference_phase(y) == phase


def test_reference_bubbles():
    assert reference_phase(0b1000001) == 1
    assert reference_phase(0b0111110) == 6
    assert reference_phase(0b0000101) == 1
    assert reference_phase(0b0001011) == 2
    assert reference_phase(0b1111101) == 7


# RTL

def test_map_all_states(simulator, tmp_path):
    zero = valid_state(0)
    rows = start(zero)
    probes = {}
    for y in range(128):
        probes[y] = len(rows)
        rows += [(1, taps_for(y))] + [(1, taps_for(zero))] * 3
    codes = simulator(rows, tmp_path)

    decoded = {y: codes[row + LATENCY] for y, row in probes.items()}
    misses = {f"{y:07b}": (decoded[y], reference_phase(y)) for y in range(128) if decoded[y] != reference_phase(y)}
    assert not misses, f"state: (rtl, reference) {misses}"
    assert decoded[0b1000001] == 1
    assert decoded[0b0111110] == 6
    for phase in range(PHASES):
        assert decoded[valid_state(phase)] == phase

    assert codes == expected_codes(rows)


@pytest.mark.parametrize("phases, advances", load_sequences())
def test_difference_sequences(simulator, tmp_path, phases, advances):
    assert len(advances) == len(phases) - 1
    rows = start(valid_state(phases[0]))
    first = len(rows)
    rows += [(1, taps_for(valid_state(phase))) for phase in phases]
    rows += [(1, taps_for(valid_state(phases[-1])))] * 4
    codes = simulator(rows, tmp_path)

    assert codes[first + 1 + LATENCY:first + len(phases) + LATENCY] == advances
    assert codes == expected_codes(rows)


def test_reset_and_restart(simulator, tmp_path):
    rows = start(valid_state(3))
    rows += [(1, taps_for(valid_state(phase))) for phase in (6, 9, 12, 1)]
    stop = len(rows)
    rows += [(0, taps_for(valid_state(0)))] * 3
    restart = len(rows)
    rows += [(1, taps_for(valid_state(phase))) for phase in (2, 4, 6, 8, 10, 12, 0, 2)]
    codes = simulator(rows, tmp_path)

    assert all(code == 0 for code in codes[:RESET_ROWS + 5])
    assert codes[stop - 1] == 3
    assert codes[stop:restart] == [0, 0, 0]
    # two clocks to release and two samples before the first advance
    assert codes[restart:restart + 4] == [0] * 4
    assert codes[restart + 4:] == [2, 2, 2, 2]
    assert codes == expected_codes(rows)


def test_the_measurement_map_is_the_decoder_map():
    # kabru.measure decodes the quantizer and overload benches from the taps with this table
    from kabru import measure
    assert [int(phase) for phase in measure.PHASE_TABLE] == [reference_phase(y) for y in range(128)]
