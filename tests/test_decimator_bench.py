"""Tests of the decimator bench's measurement (benches/decimator.py and benches/decimator_tb.sv).

Each test writes its own stream and stored words and runs the bench on them alone.
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "decimator.py"
RTL = ROOT / "rtl" / "sinc3.sv"
RATIO = 128

# Every moving sum of 128 bits over the pattern 1000 holds 32 ones, so the second sum is
# 128 * 32 = 4096 and the third, the word, 128 * 4096 = 2^19.
QUARTER_BITS = [1, 0, 0, 0] * (6 * RATIO // 4)
QUARTER_WORD = 524288


def write_case(folder, name, bits, words):
    folder.mkdir(parents=True, exist_ok=True)
    rows = ["".join(str(b) for b in bits[i:i + RATIO]) for i in range(0, len(bits), RATIO)]
    (folder / f"{name}.bits").write_text("\n".join(["# test stream", *rows]) + "\n")
    (folder / f"{name}.words").write_text("\n".join(["# test words", *map(str, words)]) + "\n")


def run_bench(tmp_path, cases, rtl=RTL):
    return subprocess.run([sys.executable, str(BENCH), "--cases", str(cases), "--rtl", str(rtl),
                           "--work", str(tmp_path / "work")],
                          capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert set(found) == {"failures", "unknown_outputs"}, result.stdout
    return {name: int(value) for name, value in found.items()}


def assert_no_figure(result):
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_quarter_density_reads_quarter_scale(tmp_path):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, [QUARTER_WORD] * 4)
    result = run_bench(tmp_path, tmp_path / "cases")
    assert figures(result) == {"failures": 0, "unknown_outputs": 0}
    assert "quarter: 4 words checked" in result.stdout


def test_one_wrong_word_is_one_failure(tmp_path):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, [QUARTER_WORD] * 3 + [QUARTER_WORD + 1])
    assert figures(run_bench(tmp_path, tmp_path / "cases"))["failures"] == 1


def test_factor_of_two_is_caught(tmp_path):
    words = [QUARTER_WORD, 2 * QUARTER_WORD, QUARTER_WORD, QUARTER_WORD]
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, words)
    assert figures(run_bench(tmp_path, tmp_path / "cases"))["failures"] == 1


def test_failures_add_over_streams(tmp_path):
    write_case(tmp_path / "cases", "first", QUARTER_BITS, [QUARTER_WORD // 2] * 4)
    write_case(tmp_path / "cases", "second", QUARTER_BITS, [QUARTER_WORD] * 2 + [0] * 2)
    assert figures(run_bench(tmp_path, tmp_path / "cases"))["failures"] == 6


def test_constant_stream_checked_against_full_scale(tmp_path):
    # stored words that agree with a wrong full scale must still fail
    write_case(tmp_path / "cases", "ones", [1] * 5 * RATIO, [2 ** 21 - 1] * 3)
    assert figures(run_bench(tmp_path, tmp_path / "cases"))["failures"] == 3


def test_no_stream_fails(tmp_path):
    (tmp_path / "cases").mkdir()
    assert_no_figure(run_bench(tmp_path, tmp_path / "cases"))


def test_missing_words_fail(tmp_path):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, [QUARTER_WORD] * 4)
    (tmp_path / "cases" / "quarter.words").unlink()
    assert_no_figure(run_bench(tmp_path, tmp_path / "cases"))


def test_garbled_stream_fails(tmp_path):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, [QUARTER_WORD] * 4)
    stream = tmp_path / "cases" / "quarter.bits"
    stream.write_text(stream.read_text().replace("1000", "10x0", 1))
    assert_no_figure(run_bench(tmp_path, tmp_path / "cases"))


def test_partial_frame_fails(tmp_path):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS + [1, 0, 0, 0], [QUARTER_WORD] * 4)
    assert_no_figure(run_bench(tmp_path, tmp_path / "cases"))


def test_garbled_word_fails(tmp_path):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, [QUARTER_WORD] * 4)
    words = tmp_path / "cases" / "quarter.words"
    words.write_text(words.read_text().replace("524288", "5242.88", 1))
    assert_no_figure(run_bench(tmp_path, tmp_path / "cases"))


def test_word_count_must_match_frames(tmp_path):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, [QUARTER_WORD] * 3)
    assert_no_figure(run_bench(tmp_path, tmp_path / "cases"))


def test_rtl_that_fails_to_compile(tmp_path):
    broken = tmp_path / "sinc3.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, [QUARTER_WORD] * 4)
    assert_no_figure(run_bench(tmp_path, tmp_path / "cases", rtl=broken))


def test_output_left_out_of_reset_is_unknown(tmp_path):
    text = RTL.read_text()
    line = "      word        <= '0;\n"
    assert line in text, "the word's reset is no longer written as expected"
    unreset = tmp_path / "sinc3.sv"
    unreset.write_text(text.replace(line, ""))
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, [QUARTER_WORD] * 4)
    assert figures(run_bench(tmp_path, tmp_path / "cases", rtl=unreset))["unknown_outputs"] > 0
