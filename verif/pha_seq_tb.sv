`timescale 1ns / 1ps

// hold and strobe are not pins of pha_top, so they are read inside the model
`ifndef SEQ
`define SEQ dut.seq.sequencer
`endif

module pha_seq_tb;

  localparam realtime PERIOD = 31.25;
  localparam real MIP = 0.64e-12;
  localparam realtime PULSE = 10.0;
  localparam real THRESHOLD_MIP = 8.0;
  localparam real AOUT_STEADY = 0.2e-3;
  localparam longint NEVER = 64'sd1 <<< 60;

  localparam int HOLD_AT = 86;
  localparam int STROBE_AT = 94;
  localparam int RANGE_AT = 95;
  localparam int VALID_AT = 127;
  localparam int RECOVERY = 1920;

  real i_pad, vth, aout;
  logic clk, rst_n, trig, manual, man_range;
  logic range, valid;

  pha_top_model dut (.*);

  int failures;
  string scenario;
  longint posedges, trig_sample;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s (at %0t, posedge %0d)", scenario, what, $realtime, posedges);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) fail(what);
  endtask

  // clock on a half-period grid, stopped at whichever level it has
  bit clk_on;
  initial begin
    clk = 1'b0;
    forever begin
      #(PERIOD / 2);
      if (clk_on) clk = ~clk;
    end
  end

  initial posedges = 0;
  always @(posedge clk) posedges++;

  // reference of the sequence, in posedges
  longint last_trig_edge, start, fall;
  logic trig_before, trig_at_negedge, taking, early, after_reset;
  logic expect_cmp;
  logic exp_hold, exp_strobe, exp_range, exp_valid;

  initial begin
    {exp_hold, exp_strobe, exp_range, exp_valid} = '0;
    {trig_before, trig_at_negedge, taking, early, expect_cmp} = '0;
    after_reset = 1'b1;
    last_trig_edge = 0;
    start = 0;
    fall = NEVER;
  end

  always @(negedge rst_n) begin
    {exp_hold, exp_strobe, exp_range, exp_valid} = '0;
    taking = 1'b0;
    trig_before = 1'b0;
    trig_at_negedge = 1'b0;
    after_reset = 1'b1;
  end

  always @(posedge clk) begin
    #0;
    if (rst_n) begin
      // reset loads the recovery count at once, while a trig edge reaches
      // it through the synchroniser's two flip-flops
      if (after_reset) begin
        last_trig_edge = posedges - 2;
        after_reset = 1'b0;
      end

      if (trig !== trig_before) begin
        if (trig) begin
          if (taking) bench_error("trig rose again before its acquisition had cleared");
          else if (posedges - last_trig_edge >= RECOVERY) begin
            taking = 1'b1;
            start  = posedges;
            fall   = NEVER;
            early  = trig_at_negedge;
          end
        end else if (taking && fall == NEVER) begin
          fall = posedges;
        end
        last_trig_edge = posedges;
      end
      trig_before = trig;

      if (taking) begin
        if (posedges >= fall + 2) begin
          exp_hold = 1'b0;
          exp_strobe = 1'b0;
          exp_valid = 1'b0;
          taking = 1'b0;
        end else begin
          if (posedges - start == HOLD_AT) exp_hold = 1'b1;
          exp_strobe = posedges - start == STROBE_AT;
          if (posedges - start == RANGE_AT) exp_range = manual ? man_range : expect_cmp;
          if (posedges - start == VALID_AT) exp_valid = 1'b1;
        end
      end
    end
  end

  // the falling edge that saw trig first takes the hold half a period early
  always @(negedge clk) begin
    if (rst_n) begin
      trig_at_negedge = trig;
      if (taking && early && posedges + 1 - start == HOLD_AT && posedges + 1 < fall + 2)
        exp_hold = 1'b1;
    end
  end

  // comparison after every clk and reset edge
  logic [3:0] seen, wanted, wrong;
  string names[4] = '{"valid", "range", "strobe", "hold"};
  assign seen   = {`SEQ.hold, `SEQ.strobe, range, valid};
  assign wanted = {exp_hold, exp_strobe, exp_range, exp_valid};
  initial wrong = '0;

  task automatic compare();
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (seen[bit_index] !== wanted[bit_index]) begin
        if (!wrong[bit_index])
          fail($sformatf("%s is %b, the reference has %b (count %0d of the last trig)", names[bit_index],
                         seen[bit_index], wanted[bit_index], posedges - trig_sample));
        wrong[bit_index] = 1'b1;
      end else begin
        wrong[bit_index] = 1'b0;
      end
    end
  endtask

  always @(posedge clk) #1 compare();
  always @(negedge clk) #1 compare();
  always @(rst_n) #1 compare();

  // outputs move only on a clk edge or on reset
  realtime last_edge_time;
  always @(clk or rst_n) last_edge_time = $realtime;
  always @(seen) begin
    if ($realtime != last_edge_time && $realtime > 0)
      fail($sformatf("outputs moved to %b away from any clk or reset edge", seen));
  end

  // aout held while valid
  real aout_at_valid;
  bit aout_moved;
  always @(posedge valid) begin
    aout_at_valid = aout;
    aout_moved = 1'b0;
  end
  always @(aout) begin
    if (valid === 1'b1 && !aout_moved && (aout - aout_at_valid > AOUT_STEADY || aout_at_valid - aout > AOUT_STEADY)) begin
      aout_moved = 1'b1;
      fail($sformatf("aout moved by %.3g V while valid", aout - aout_at_valid));
    end
  end

  // counts of each output's change after the trig's first sample
  real hold_count, strobe_count, range_count, valid_count, valid_clear_count;

  function automatic real count_now();
    return real'(posedges - trig_sample) + (clk ? 0.0 : 0.5);
  endfunction

  always @(posedge `SEQ.hold) hold_count = count_now();
  always @(posedge `SEQ.strobe) strobe_count = count_now();
  always @(range) range_count = count_now();
  always @(posedge valid) valid_count = count_now();
  always @(negedge valid) valid_clear_count = count_now();

  task automatic forget_counts();
    hold_count = -1.0;
    strobe_count = -1.0;
    range_count = -1.0;
    valid_count = -1.0;
    valid_clear_count = -1.0;
  endtask

  task automatic bench_error(input string what);
    $display("bench error in %s: %s", scenario, what);
    $fatal(1);
  endtask

  // stimulus
  task automatic to_posedge(input longint target);
    if (posedges > target) bench_error($sformatf("posedge %0d already passed", target));
    while (posedges < target) begin
      @(posedge clk);
      #1;
    end
  endtask

  task automatic wait_posedges(input longint edges);
    to_posedge(posedges + edges);
  endtask

  task automatic deliver(input real mips);
    expect_cmp = mips > THRESHOLD_MIP;
    i_pad = mips * MIP / (PULSE * 1e-9);
    #(PULSE) i_pad = 0.0;
  endtask

  // trig rises at the quarter or three quarters of the period after posedge
  // sample - 1, with the charge, so that posedge sample sees it first
  task automatic raise_trig(input longint sample, input bit first_half, input real mips);
    forget_counts();
    to_posedge(sample - 1);
    #(first_half ? PERIOD / 4 - 1 : 3 * PERIOD / 4 - 1);
    trig_sample = sample;
    trig = 1'b1;
    deliver(mips);
  endtask

  // trig falls so that posedge trig_sample + count first sees it low
  task automatic drop_trig(input longint count);
    to_posedge(trig_sample + count - 1);
    #(PERIOD / 3 - 1);
    trig = 1'b0;
  endtask

  task automatic check_acquisition(input real hold_at, input logic range_now);
    check(hold_count == hold_at, $sformatf("hold at count %.1f, not %.1f", hold_count, hold_at));
    check(strobe_count == STROBE_AT, $sformatf("strobe at count %.1f", strobe_count));
    check(valid_count == VALID_AT, $sformatf("valid at count %.1f", valid_count));
    check(range === range_now, $sformatf("range %b, not %b", range, range_now));
  endtask

  task automatic check_ignored();
    check(hold_count < 0 && strobe_count < 0 && valid_count < 0 && range_count < 0,
          $sformatf("ignored trig gave hold %.1f, strobe %.1f, range %.1f, valid %.1f",
                    hold_count, strobe_count, range_count, valid_count));
  endtask

  // one whole acquisition, trig first seen low at count 160
  task automatic acquire(input longint sample, input bit first_half, input real mips,
                         input logic range_now);
    logic range_before;
    range_before = range;
    raise_trig(sample, first_half, mips);
    drop_trig(160);
    wait_posedges(4);
    check_acquisition(first_half ? HOLD_AT - 0.5 : HOLD_AT, range_now);
    check(range_count == (range_now === range_before ? -1.0 : RANGE_AT),
          $sformatf("range changed at count %.1f", range_count));
    check(valid_clear_count == 162, $sformatf("valid cleared at count %.1f", valid_clear_count));
  endtask

  task automatic reset_pulse(input int edges);
    @(posedge clk) #(PERIOD / 3);
    rst_n = 1'b0;
    #2 check({`SEQ.hold, `SEQ.strobe, range, valid} === 4'b0, "outputs not cleared at once by reset");
    repeat (edges) @(posedge clk);
    #(PERIOD / 3) rst_n = 1'b1;
  endtask

  longint released, next;

  initial begin
    failures = 0;
    scenario = "start";
    // the product's count, against the design's own
    if (`SEQ.RECOVERY != RECOVERY)
      fail($sformatf("the sequencer's recovery count is %0d, not %0d", `SEQ.RECOVERY, RECOVERY));
    {trig, manual, man_range} = '0;
    i_pad = 0.0;
    vth = 2.12;
    rst_n = 1'b0;
    clk_on = 1'b1;
    forget_counts();

    scenario = "reset";
    repeat (3) @(posedge clk);
    #(PERIOD / 3) rst_n = 1'b1;
    released = posedges + 1;

    scenario = "trig inside the count loaded by reset";
    raise_trig(released + RECOVERY - 3, 0, 50.0);
    drop_trig(300);
    wait_posedges(4);
    check_ignored();

    scenario = "auto range, 50 MIP, early hold";
    acquire(trig_sample + 300 + RECOVERY, 1, 50.0, 1'b1);

    scenario = "auto range, 1 MIP";
    acquire(trig_sample + 160 + RECOVERY, 0, 1.0, 1'b0);

    scenario = "manual high range, 1 MIP";
    manual = 1'b1;
    man_range = 1'b1;
    acquire(trig_sample + 160 + RECOVERY, 0, 1.0, 1'b1);

    scenario = "manual low range, 50 MIP, man_range moved after the latch";
    man_range = 1'b0;
    raise_trig(trig_sample + 160 + RECOVERY, 1, 50.0);
    to_posedge(trig_sample + 100);
    man_range = 1'b1;
    to_posedge(trig_sample + 140);
    man_range = 1'b0;
    drop_trig(160);
    wait_posedges(4);
    check_acquisition(HOLD_AT - 0.5, 1'b0);
    manual = 1'b0;

    scenario = "trig low before the hold";
    raise_trig(trig_sample + 160 + RECOVERY, 0, 50.0);
    drop_trig(60);
    wait_posedges(4);
    check_ignored();

    scenario = "trig low between hold and strobe";
    raise_trig(trig_sample + 60 + RECOVERY, 1, 50.0);
    drop_trig(90);
    wait_posedges(4);
    check(hold_count == HOLD_AT - 0.5 && strobe_count < 0 && range_count < 0 && valid_count < 0,
          "hold only, until trig is seen low");

    scenario = "trig low between range and valid";
    raise_trig(trig_sample + 90 + RECOVERY, 0, 50.0);
    drop_trig(100);
    wait_posedges(4);
    check(hold_count == HOLD_AT && strobe_count == STROBE_AT && range_count == RANGE_AT && valid_count < 0,
          "hold, strobe and range, and no valid");

    scenario = "trig low two counts before valid";
    raise_trig(trig_sample + 100 + RECOVERY, 0, 1.0);
    drop_trig(VALID_AT - 2);
    wait_posedges(4);
    check(range_count == RANGE_AT && valid_count < 0, "range and no valid");

    // an ignored trig carries charge, so its edges restart the count
    scenario = "trig ignored half way through the count";
    next = trig_sample + VALID_AT - 2;
    raise_trig(next + RECOVERY / 2, 0, 1000.0);
    drop_trig(100);
    wait_posedges(4);
    check_ignored();

    scenario = "trig past the count from the acquisition, inside it from the ignored trig";
    raise_trig(next + RECOVERY + 50, 0, 1.0);
    drop_trig(200);
    wait_posedges(4);
    check_ignored();

    scenario = "trig one clk period inside the count, held past it";
    raise_trig(trig_sample + 200 + RECOVERY - 1, 1, 1.0);
    drop_trig(RECOVERY + 100);
    wait_posedges(4);
    check_ignored();

    scenario = "trig exactly at the end of the count";
    acquire(trig_sample + RECOVERY + 100 + RECOVERY, 0, 50.0, 1'b1);

    scenario = "reset after range";
    raise_trig(trig_sample + 160 + RECOVERY, 1, 50.0);
    to_posedge(trig_sample + 100);
    reset_pulse(5);
    wait_posedges(100);
    trig = 1'b0;
    next = posedges + 1;
    wait_posedges(4);
    check(valid_count < 0, "valid after reset");

    scenario = "acquisition after reset and trig";
    acquire(next + RECOVERY, 0, 50.0, 1'b1);

    scenario = "reset while valid";
    raise_trig(trig_sample + 160 + RECOVERY, 0, 50.0);
    to_posedge(trig_sample + 140);
    reset_pulse(3);
    released = posedges + 1;
    trig = 1'b0;
    wait_posedges(4);
    check(valid === 1'b0 && range === 1'b0, "valid and range cleared");

    scenario = "trig inside the count loaded by reset, after valid";
    raise_trig(released + RECOVERY - 3, 0, 50.0);
    drop_trig(20);
    wait_posedges(4);
    check_ignored();

    scenario = "reset in idle, trig at the end of the loaded count";
    wait_posedges(RECOVERY);
    reset_pulse(2);
    released = posedges + 1;
    acquire(released + RECOVERY - 2, 0, 50.0, 1'b1);

    scenario = "clk stopped low in idle, trig while stopped";
    wait_posedges(RECOVERY + 10);
    @(negedge clk) clk_on = 1'b0;
    #10000;
    forget_counts();
    trig_sample = posedges + 1;
    trig = 1'b1;
    deliver(1.0);
    #5000 clk_on = 1'b1;
    drop_trig(160);
    wait_posedges(4);
    check_acquisition(HOLD_AT, 1'b0);

    scenario = "clk stopped high in idle, trig while stopped";
    wait_posedges(RECOVERY + 10);
    @(posedge clk) clk_on = 1'b0;
    #10000;
    forget_counts();
    trig_sample = posedges + 1;
    trig = 1'b1;
    deliver(50.0);
    #5000 clk_on = 1'b1;
    drop_trig(160);
    wait_posedges(4);
    check_acquisition(HOLD_AT - 0.5, 1'b1);

    scenario = "clk stopped during the count and while valid";
    raise_trig(trig_sample + 160 + RECOVERY, 0, 1.0);
    to_posedge(trig_sample + 60);
    @(posedge clk) clk_on = 1'b0;
    #5000 clk_on = 1'b1;
    to_posedge(trig_sample + 140);
    @(negedge clk) clk_on = 1'b0;
    #2000 trig = 1'b0;
    #3000;
    check(valid === 1'b1, "valid kept while clk is stopped");
    clk_on = 1'b1;
    wait_posedges(4);
    check_acquisition(HOLD_AT, 1'b0);
    check(valid_clear_count == 143, $sformatf("valid cleared at count %.1f", valid_clear_count));

    scenario = "end";
    wait_posedges(10);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bound on simulated time, so that a stuck wait ends the run
  initial begin
    #(PERIOD * (64'd100000 + 20 * RECOVERY));
    bench_error("did not finish");
  end

endmodule
