`timescale 1ns / 1ps

// Self-checking testbench for cromag_search with a behavioural channel
module tb_cromag_search;

  localparam real PERIOD_NS = 10000.0;
  localparam real STEP_NA = 8.0;
  localparam int DECISIONS = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic cmp;
  logic [6:0] code_p;
  logic [6:0] code_n;
  logic done;

  cromag_search dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .code_p(code_p),
      .code_n(code_n),
      .done(done)
  );

  int failures = 0;
  int unknown_outputs = 0;
  int searches = 0;

  // behavioural channel
  real offset_na = 0.0;
  logic force_unknown_cmp = 1'b0;
  logic decision = 1'b0;

  function automatic real residual_na();
    return offset_na + STEP_NA * code_p - STEP_NA * code_n;
  endfunction

  always @(posedge clk) decision <= residual_na() > 0.0;
  assign cmp = force_unknown_cmp ? 1'bx : decision;

  // clock, with falling edges through x on request
  logic x_edges = 1'b0;
  int falls = 0;

  initial
    forever begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2);
      if (x_edges) begin
        clk = 1'bx;
        #50 clk = 1'b0;
      end else begin
        clk = 1'b0;
      end
    end

  always @(clk) if (clk === 1'b0) falls++;

  // searches ended, and the falling edge of the last one
  int done_rises = 0;
  int done_fall = 0;

  always @(posedge done) begin
    done_rises++;
    done_fall = falls;
  end

  // unknown outputs once reset has been applied
  logic reset_applied = 1'b0;

  always @(negedge rst_n) #1 reset_applied = 1'b1;

  // Icarus 13 reports $isunknown as 1 on known values here, so the reduction
  // XOR is compared with x instead.
  always @(code_p or code_n or done or clk)
    if (reset_applied && (^{code_p, code_n, done}) === 1'bx) begin
      unknown_outputs++;
      $display("MISS unknown output at %0t: code_p=%b code_n=%b done=%b", $time, code_p, code_n,
               done);
    end

  // helpers
  task automatic miss(input string name, input string detail);
    failures++;
    $display("MISS %s: %s", name, detail);
  endtask

  // Reference model of the search: the codes that an exact successive
  // approximation on an 8 nA step reaches for a given offset. Every search case
  // compares the logic's codes with these.
  task automatic ideal(input real offset, output logic [6:0] p, output logic [6:0] n);
    real count;
    p = 0;
    n = 0;
    if (offset > 0.0) begin
      count = $ceil(offset / STEP_NA) - 1.0;
      n = count > 127.0 ? 7'd127 : 7'(int'(count));
    end else begin
      count = $floor(-offset / STEP_NA);
      p = count > 127.0 ? 7'd127 : 7'(int'(count));
    end
  endtask

  // Stimulus changes a quarter period after a rising edge, away from both edges.
  task automatic after_rise(input int cycles = 1);
    repeat (cycles) @(posedge clk);
    #(PERIOD_NS / 4);
  endtask

  task automatic wait_falls(input int count);
    repeat (count)
      do @(negedge clk); while (clk !== 1'b0);
    #1;
  endtask

  task automatic apply_reset();
    after_rise();
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
  endtask

  // one search with start held for one clock, done checked against the edge count
  task automatic search(input string name, input real offset);
    logic [6:0] p, n;
    int begin_fall, rises;
    offset_na = offset;
    ideal(offset, p, n);
    rises = done_rises;
    after_rise();
    start = 1'b1;
    begin_fall = falls + 1;
    after_rise();
    start = 1'b0;
    if (code_p !== 0 || code_n !== 0 || done !== 0)
      miss(name, $sformatf("codes not cleared at start (p=%0d n=%0d done=%b)", code_p, code_n,
                           done));
    after_rise(DECISIONS + 2);
    searches++;
    if (done_rises != rises + 1)
      miss(name, $sformatf("offset %0.2f nA: done rose %0d times", offset, done_rises - rises));
    if (done_fall != begin_fall + DECISIONS)
      miss(name, $sformatf("offset %0.2f nA: done after %0d decisions", offset,
                           done_fall - begin_fall));
    if (code_p !== p || code_n !== n)
      miss(name, $sformatf("offset %0.2f nA: p=%0d n=%0d, ideal p=%0d n=%0d", offset, code_p,
                           code_n, p, n));
  endtask

  // codes after each falling edge of a clean search, for the x-edge cases
  logic [14:0] trace[0:DECISIONS];

  task automatic record_trace(input real offset);
    offset_na = offset;
    after_rise();
    start = 1'b1;
    wait_falls(1);
    trace[0] = {code_p, code_n, done};
    after_rise();
    start = 1'b0;
    for (int k = 1; k <= DECISIONS; k++) begin
      wait_falls(1);
      trace[k] = {code_p, code_n, done};
    end
    after_rise(2);
  endtask

  // cases
  task automatic case_reset_unknown_inputs();
    start = 1'bx;
    force_unknown_cmp = 1'b1;
    #3000 rst_n = 1'b0;
    after_rise(3);
    if (code_p !== 0 || code_n !== 0 || done !== 0)
      miss("reset_unknown", "outputs not cleared by reset");
    rst_n = 1'b1;
    after_rise(5);
    if (code_p !== 0 || code_n !== 0 || done !== 0)
      miss("reset_unknown", "outputs moved while start was unknown");

    // a whole search on an unknown decision
    start = 1'b0;
    after_rise();
    start = 1'b1;
    after_rise(12);
    start = 1'bx;
    after_rise(3);
    start = 1'b0;
    force_unknown_cmp = 1'b0;
    apply_reset();
    after_rise(2);
  endtask

  // A start held high through reset has no low-to-high change, so it waits.
  task automatic case_start_through_reset();
    offset_na = 123.0;
    after_rise();
    start = 1'b1;
    apply_reset();
    after_rise(DECISIONS + 3);
    if (code_p !== 0 || code_n !== 0 || done !== 0)
      miss("start_through_reset", $sformatf("a search ran (p=%0d n=%0d done=%b)", code_p, code_n,
                                            done));
    start = 1'b0;
    after_rise();
  endtask

  // rst_n released 0.1 us after a rising edge and start raised 0.1 us after the
  // next one, for one period: the falling edge between them is the first after
  // the release, and the search begins at the falling edge after the raise.
  task automatic case_start_after_release();
    logic [6:0] p, n;
    int begin_fall, rises;
    offset_na = 211.0;
    ideal(offset_na, p, n);
    after_rise();
    rst_n = 1'b0;
    @(posedge clk);
    #100 rst_n = 1'b1;
    rises = done_rises;
    @(posedge clk);
    #100 start = 1'b1;
    begin_fall = falls + 1;
    @(posedge clk);
    #100 start = 1'b0;
    after_rise(DECISIONS + 2);
    searches++;
    if (done_rises != rises + 1)
      miss("start_after_release", $sformatf("done rose %0d times", done_rises - rises));
    else if (done_fall != begin_fall + DECISIONS)
      miss("start_after_release", $sformatf("done after %0d decisions", done_fall - begin_fall));
    if (code_p !== p || code_n !== n)
      miss("start_after_release", $sformatf("p=%0d n=%0d, ideal p=%0d n=%0d", code_p, code_n, p,
                                            n));
  endtask

  task automatic case_reset_mid_search();
    offset_na = 517.0;
    after_rise();
    start = 1'b1;
    after_rise();
    start = 1'b0;
    after_rise(3);
    rst_n = 1'b0;
    #1;
    if (code_p !== 0 || code_n !== 0 || done !== 0)
      miss("reset_mid_search", "outputs not cleared at once by reset");
    #1000 rst_n = 1'b1;
    after_rise(6);
    if (code_p !== 0 || code_n !== 0 || done !== 0)
      miss("reset_mid_search", "search went on after reset");
    search("reset_mid_search", -291.0);
  endtask

  task automatic case_start_held();
    logic [6:0] p, n;
    int rises;
    offset_na = -700.5;
    ideal(offset_na, p, n);
    rises = done_rises;
    after_rise();
    start = 1'b1;
    after_rise(DECISIONS + 2);
    if (done !== 1'b1 || code_p !== p || code_n !== n)
      miss("start_held", $sformatf("p=%0d n=%0d done=%b, ideal p=%0d n=%0d", code_p, code_n, done,
                                   p, n));
    repeat (20) begin
      after_rise();
      if (done !== 1'b1 || code_p !== p || code_n !== n)
        miss("start_held", $sformatf("codes moved after done: p=%0d n=%0d done=%b", code_p, code_n,
                                     done));
    end
    start = 1'b0;
    after_rise(4);
    if (done_rises != rises + 1)
      miss("start_held", $sformatf("%0d searches for one start", done_rises - rises));
    if (done !== 1'b1 || code_p !== p || code_n !== n) miss("start_held", "codes lost after start fell");
    searches++;
  endtask

  // a second start during the search, once as a pulse and once held past done
  task automatic case_start_busy(input int hold);
    logic [6:0] p, n;
    int begin_fall, rises;
    offset_na = 389.25;
    ideal(offset_na, p, n);
    rises = done_rises;
    after_rise();
    start = 1'b1;
    begin_fall = falls + 1;
    after_rise();
    start = 1'b0;
    after_rise(3);
    start = 1'b1;
    after_rise(hold);
    start = 1'b0;
    after_rise(DECISIONS + 2);
    if (done_fall != begin_fall + DECISIONS)
      miss($sformatf("start_busy_%0d", hold), $sformatf("done after %0d decisions",
                                                        done_fall - begin_fall));
    if (done_rises != rises + 1)
      miss($sformatf("start_busy_%0d", hold), $sformatf("%0d searches", done_rises - rises));
    if (code_p !== p || code_n !== n)
      miss($sformatf("start_busy_%0d", hold), $sformatf("p=%0d n=%0d, ideal p=%0d n=%0d", code_p,
                                                        code_n, p, n));
    searches++;
  endtask

  // Falling edges through x, once at one decision and once at every edge of a search.
  task automatic case_x_edges(input real offset);
    logic [14:0] seen[0:DECISIONS];
    record_trace(offset);

    after_rise();
    start = 1'b1;
    wait_falls(1);
    seen[0] = {code_p, code_n, done};
    after_rise();
    start = 1'b0;
    for (int k = 1; k <= DECISIONS; k++) begin
      if (k == 3) x_edges = 1'b1;
      wait_falls(1);
      x_edges = 1'b0;
      seen[k] = {code_p, code_n, done};
    end
    for (int k = 0; k <= DECISIONS; k++)
      if (seen[k] !== trace[k])
        miss("x_edge_one", $sformatf("offset %0.2f nA, step %0d: %b, clean %b", offset, k, seen[k],
                                     trace[k]));
    after_rise(2);

    x_edges = 1'b1;
    after_rise();
    start = 1'b1;
    wait_falls(1);
    seen[0] = {code_p, code_n, done};
    after_rise();
    start = 1'b0;
    for (int k = 1; k <= DECISIONS; k++) begin
      wait_falls(1);
      seen[k] = {code_p, code_n, done};
    end
    x_edges = 1'b0;
    for (int k = 0; k <= DECISIONS; k++)
      if (seen[k] !== trace[k])
        miss("x_edge_all", $sformatf("offset %0.2f nA, step %0d: %b, clean %b", offset, k, seen[k],
                                     trace[k]));
    after_rise(2);
    searches += 3;
  endtask

  // offsets of both signs, on and off the step grid, and out of range
  task automatic case_sweep();
    real fixed[] = '{0.0, 0.1, -0.1, 3.9, -3.9, 4.0, -4.0, 7.99, -7.99, 8.0, -8.0, 8.01, -8.01,
                     16.0, -16.0, 512.0, -512.0, 515.3, -515.3, 1015.9, -1015.9, 1016.0, -1016.0,
                     1016.1, -1016.1, 1024.0, -1024.0, 1500.0, -1500.0};
    int seeds[] = '{1, 2, 3, 4, 5};
    int seed;
    foreach (fixed[i]) search("fixed", fixed[i]);
    for (real offset = -1100.0; offset <= 1100.0; offset += 13.7) search("grid", offset);
    foreach (seeds[i]) begin
      seed = seeds[i];
      repeat (60) search($sformatf("seed_%0d", seeds[i]), ($random(seed) % 110000) / 100.0);
    end
  endtask

  initial begin
    case_reset_unknown_inputs();
    case_reset_mid_search();
    case_start_through_reset();
    case_start_after_release();
    search("start_pulse", 251.0);
    search("start_pulse", -251.0);
    case_start_held();
    case_start_busy(1);
    case_start_busy(DECISIONS + 6);
    case_x_edges(333.3);
    case_x_edges(-97.0);
    case_sweep();
    $display("searches = %0d", searches);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
