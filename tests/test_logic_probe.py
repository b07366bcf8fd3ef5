"""Tests of the sequencer's handover check (rtl/drill_seq.sv, state PRB): its one-period moves of the divider's
phase go the right way for every channel and edge (toward the edge of the last pulses: later for the up edge,
earlier for the dn edge; away from it: the other way), by exactly one VCO period, within one divided period."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

TB = """
module tb;
    logic clk = 0, rst_n = 0;
    logic [4:0] chan = 5'd16;
    wire [3:0] band, nsel, trim_cal;
    wire en, vc_mid, fll_en, ss_en, lock_q, clk_en_q, lol_q, ref_ack, cal_done, cal_busy, cal_fail, trim_fail;
    wire fll_only, chan_fault;
    wire [4:0] state_code;
    wire [7:0] lol_count, rd_band, rd_trim, rd_cnt, rd_tcnt;
    wire [3:0] unbanded, trim_fails;
    drill_seq u (.clk(clk), .rst_n(rst_n), .start(1'b0), .reacquire(1'b0), .chan_req(chan), .chan_next(chan),
        .mode_fll(1'b0), .lol_clr(1'b0), .up_ev(1'b0), .dn_ev(1'b0), .div_cnt(10'd0), .ref_lost_s(1'b0),
        .band(band), .nsel(nsel), .trim_cal(trim_cal), .en(en), .vc_mid(vc_mid), .fll_en(fll_en), .ss_en(ss_en),
        .lock_q(lock_q), .clk_en_q(clk_en_q), .lol_q(lol_q), .ref_ack(ref_ack), .cal_done(cal_done),
        .cal_busy(cal_busy), .cal_fail(cal_fail), .trim_fail(trim_fail), .fll_only(fll_only),
        .chan_fault(chan_fault), .state_code(state_code), .lol_count(lol_count), .unbanded(unbanded),
        .trim_fails(trim_fails), .rd_idx(5'd0), .rd_band(rd_band), .rd_trim(rd_trim), .rd_cnt(rd_cnt),
        .rd_tcnt(rd_tcnt));
    initial begin
        for (int n = 17; n <= 30; n++) begin
            for (int e = 0; e <= 1; e++) begin
                force u.ch = 5'(n);
                force u.e_up = e[0];
                #1;
                $display("MOVE %0d %0d %0d %0d %0d %0d", n, e, u.tw_next, u.tw_hold, u.aw_next, u.aw_hold);
            end
        end
        $finish;
    end
endmodule
"""


def displacement(n, first, hold):
    """Periods by which a move delays the divided edge: the first cycle's modulus, then hold - 1 cycles with
    the lowest bit of nsel flipped (as ST_AL_STEP does)."""
    base = n - 16
    moduli = [16 + first] + [16 + (base ^ 1)] * (hold - 1)
    return sum(m - n for m in moduli)


def test_probe_moves_one_period_the_right_way(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) is needed: the test fails without it"
    (tmp_path / "tb.sv").write_text(TB)
    out = tmp_path / "a.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(out), str(tmp_path / "tb.sv"),
                           str(ROOT / "rtl" / "drill_seq.sv"), str(ROOT / "rtl" / "drill_trim_map.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    rows = [list(map(int, l.split()[1:])) for l in run.stdout.splitlines() if l.startswith("MOVE ")]
    assert len(rows) == 2 * 14, run.stdout[-400:]
    for n, e_up, tw_next, tw_hold, aw_next, aw_hold in rows:
        toward = +1 if e_up else -1          # the up edge is the late side
        assert displacement(n, tw_next, tw_hold) == toward, (n, e_up, "toward")
        assert displacement(n, aw_next, aw_hold) == -toward, (n, e_up, "away")
        assert 1 <= tw_hold <= 8 and 1 <= aw_hold <= 8, (n, e_up, "a reverse step of at most 2^3 cycles")


def test_displacement_counts_a_swallow_and_a_reverse_step():
    # N = 18 (nsel 2): the lowest bit flipped for one cycle gives 19, one period later
    assert displacement(18, 3, 1) == 1
    # N = 18: bit 1 flipped (16) for a cycle, then the lowest bit (19) for one: one period earlier
    assert displacement(18, 0, 2) == -1
    # N = 17 (nsel 1): bit 1 set (19) for a cycle, then the lowest bit (16) for one: one period later
    assert displacement(17, 3, 2) == 1
