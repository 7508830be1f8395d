"""Tests of the decimator bench's measurement (benches/decimator.py and benches/decimator_tb.sv).

Each test writes its own stream and stored words and runs the bench on them alone.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "decimator.py"
RTL = ROOT / "rtl" / "sinc3.sv"
CASES = ROOT / "tests" / "cases" / "decimator"
FAULT = ROOT / "tests" / "faults" / "decimator_comb_delay.patch"
RATIO = 128

# Every moving sum of 128 bits over the pattern 1000 holds 32 ones, so the second sum is
# 128 * 32 = 4096 and the third, the word, 128 * 4096 = 2^19.
QUARTER_BITS = [1, 0, 0, 0] * (6 * RATIO // 4)
QUARTER_WORD = 524288


def write_case(folder, name, bits, words):
    """bits holds 0 and 1, and setting lines such as "osr 01" or "pd 1" between them."""
    folder.mkdir(parents=True, exist_ok=True)
    rows, row = [], []
    for item in bits:
        if isinstance(item, str):
            rows += ["".join(row), item] if row else [item]
            row = []
            continue
        row.append(str(item))
        if len(row) == RATIO:
            rows.append("".join(row))
            row = []
    if row:
        rows.append("".join(row))
    (folder / f"{name}.bits").write_text("\n".join(["# test stream", *rows]) + "\n")
    (folder / f"{name}.words").write_text("\n".join(["# test words", *map(str, words)]) + "\n")


def run_bench(tmp_path, cases, rtl=RTL):
    return subprocess.run([sys.executable, str(BENCH), "--cases", str(cases), "--rtl", str(rtl),
                           "--work", str(tmp_path / "work")],
                          capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert set(found) == {"failures", "powerdown_words", "unknown_outputs"}, result.stdout
    return {name: int(value) for name, value in found.items()}


def assert_no_figure(result):
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_quarter_density_reads_quarter_scale(tmp_path):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS, [QUARTER_WORD] * 4)
    result = run_bench(tmp_path, tmp_path / "cases")
    assert figures(result) == {"failures": 0, "powerdown_words": 0, "unknown_outputs": 0}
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


def rtl_with(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text, f"{old!r} is no longer in the RTL"
    changed = tmp_path / "sinc3_changed.sv"
    changed.write_text(text.replace(old, new))
    return changed


# settings
# The pattern 1000 reads a quarter of full scale at every ratio: 2^16, 2^19 and 2^22.

@pytest.mark.parametrize("code, ratio", [("01", 64), ("10", 256), ("11", 128)])
def test_each_setting_reads_quarter_scale(tmp_path, code, ratio):
    bits = [1, 0, 0, 0] * (5 * ratio // 4)
    write_case(tmp_path / "cases", "quarter", [f"osr {code}", *bits], [ratio ** 3 // 4] * 3)
    result = run_bench(tmp_path, tmp_path / "cases")
    assert figures(result) == {"failures": 0, "powerdown_words": 0, "unknown_outputs": 0}
    assert "quarter: 3 words checked" in result.stdout


def test_full_scale_of_the_setting_in_use(tmp_path):
    # all ones at 256 must read 2^24, whatever the stored words say
    write_case(tmp_path / "cases", "ones", ["osr 10", *[1] * 4 * 256], [2 ** 21] * 2)
    assert figures(run_bench(tmp_path, tmp_path / "cases"))["failures"] == 2


def test_osr_change_restarts_the_filter(tmp_path):
    # The change is driven with bit 640, the filter is held at edge 642 and counts at 64 from
    # bit 643; bits 640 to 642 are a partial frame before the three at 64.
    bits = [1, 0, 0, 0] * 160 + ["osr 01"] + [1, 0, 0] + [1, 0, 0, 0] * 48
    write_case(tmp_path / "cases", "change", bits, [QUARTER_WORD] * 3 + [2 ** 16])
    assert figures(run_bench(tmp_path, tmp_path / "cases"))["failures"] == 0


def test_filter_that_ignores_an_osr_change_fails(tmp_path):
    bits = [1, 0, 0, 0] * 160 + ["osr 01"] + [1, 0, 0] + [1, 0, 0, 0] * 48
    write_case(tmp_path / "cases", "change", bits, [QUARTER_WORD] * 3 + [2 ** 16])
    rtl = rtl_with(tmp_path, "|| osr_sync != code;", ";")
    assert figures(run_bench(tmp_path, tmp_path / "cases", rtl=rtl))["failures"] > 0


# power-down
# pd is driven high with bit 512 for ten cycles; 66 wake-up bits of ones follow, which the
# filter must not count, then four frames of 1000.

POWERDOWN = ([1, 0, 0, 0] * 128 + ["pd 1"] + [0] * 10 + ["pd 0"] + [1] * 66
             + [1, 0, 0, 0] * 128)


def test_powerdown_holds_and_refills(tmp_path):
    write_case(tmp_path / "cases", "pd", POWERDOWN, [QUARTER_WORD] * 4)
    result = run_bench(tmp_path, tmp_path / "cases")
    assert figures(result) == {"failures": 0, "powerdown_words": 0, "unknown_outputs": 0}
    assert "pd: 4 words checked" in result.stdout


@pytest.mark.parametrize("old, new", [("7'd64", "7'd63"), ("7'd64", "7'd65")])
def test_wake_up_hold_of_another_length_fails(tmp_path, old, new):
    write_case(tmp_path / "cases", "pd", POWERDOWN, [QUARTER_WORD] * 4)
    rtl = rtl_with(tmp_path, f"WAKE_CYCLES = {old}", f"WAKE_CYCLES = {new}")
    assert figures(run_bench(tmp_path, tmp_path / "cases", rtl=rtl))["failures"] > 0


def test_filter_that_runs_through_pd_flags_power_down_words(tmp_path):
    bits = [1, 0, 0, 0] * 128 + ["pd 1"] + [0] * 600 + ["pd 0"] + [1] * 66 + [1, 0, 0, 0] * 96
    write_case(tmp_path / "cases", "pd", bits, [QUARTER_WORD] * 3)
    rtl = rtl_with(tmp_path, "assign asleep  = pd_sync[1];", "assign asleep  = 1'b0;")
    found = figures(run_bench(tmp_path, tmp_path / "cases", rtl=rtl))
    assert found["powerdown_words"] > 0
    assert found["failures"] >= found["powerdown_words"] > 0


@pytest.mark.parametrize("pd_bit, words", [(383, 2), (384, 3)])
def test_word_is_dropped_when_pd_comes_before_its_strobe(tmp_path, pd_bit, words):
    # the first word's last bit is 383; pd driven with it drops the word, pd one bit later not
    bits = ([1, 0, 0, 0] * 96 + [1, 0, 0, 0])[:pd_bit] + ["pd 1"] + [0] * 5 + ["pd 0"]
    bits += [1] * 66 + [1, 0, 0, 0] * 128
    write_case(tmp_path / "cases", "pd", bits, [QUARTER_WORD] * words)
    assert figures(run_bench(tmp_path, tmp_path / "cases"))["failures"] == 0
    # the stored count must follow the drop
    write_case(tmp_path / "other", "pd", bits, [QUARTER_WORD] * (5 - words))
    assert_no_figure(run_bench(tmp_path, tmp_path / "other"))


def test_strobe_kept_through_a_restart_fails(tmp_path):
    bits = ([1, 0, 0, 0] * 96)[:383] + ["pd 1"] + [0] * 5 + ["pd 0"] + [1] * 66
    bits += [1, 0, 0, 0] * 96
    write_case(tmp_path / "cases", "pd", bits, [QUARTER_WORD])
    assert figures(run_bench(tmp_path, tmp_path / "cases"))["failures"] == 0
    rtl = rtl_with(tmp_path, "      frames_seen <= '0;\n      pending     <= '0;\n",
                   "      frames_seen <= '0;\n")
    assert figures(run_bench(tmp_path, tmp_path / "cases", rtl=rtl))["failures"] > 0


@pytest.mark.parametrize("line", ["osr 1", "osr 012", "osr 0x", "pd 2", "pd", "pd 1 0"])
def test_garbled_setting_fails(tmp_path, line):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS[:4] + [line] + QUARTER_BITS[4:],
               [QUARTER_WORD] * 4)
    assert_no_figure(run_bench(tmp_path, tmp_path / "cases"))


def test_stream_ending_in_power_down_fails(tmp_path):
    write_case(tmp_path / "cases", "quarter", QUARTER_BITS + ["pd 1", 0, 0], [QUARTER_WORD] * 4)
    assert_no_figure(run_bench(tmp_path, tmp_path / "cases"))


# the planted fault

def test_planted_fault_is_caught_on_the_stored_cases(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / "sinc3.sv")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    found = figures(run_bench(tmp_path, CASES, rtl=copy / "rtl" / "sinc3.sv"))
    assert found["failures"] > 0
