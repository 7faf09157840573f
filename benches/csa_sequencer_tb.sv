`timescale 1ns / 1ps
`default_nettype none

module csa_sequencer_tb;

  // tester clock of 1 MHz
  localparam realtime PERIOD = 1000ns;

  // TM's rise reaches the sequence through two flops, so two edges pass with every line low
  localparam int SYNC_EDGES = 2;

  // how far into a cycle TM moves, and how soon after its fall every line must be low
  localparam realtime TM_DELAY = 100ns;
  localparam realtime CLEAR_TIME = 1ns;

  logic TM, CLK;
  wire LADDER_EN, SHUNT_OFF, TIE_EN, STROBE;
  wire [3:0] TAP;

  csa_sequencer dut (
      .TM(TM),
      .CLK(CLK),
      .LADDER_EN(LADDER_EN),
      .SHUNT_OFF(SHUNT_OFF),
      .TIE_EN(TIE_EN),
      .TAP(TAP),
      .STROBE(STROBE)
  );

  // the test-mode table's columns
  wire [8:0] lines = {SHUNT_OFF, LADDER_EN, TIE_EN, TAP, STROBE};
  localparam logic [8:0] NORMAL = '0;

  // reference sequence, one entry a cycle, from the test-mode table
  logic [8:0] table_lines[$];
  string table_steps[$];
  int table_taps[$];

  function automatic logic [8:0] row(bit shunt_off, bit ladder_en, bit tie_en, int tap, bit strobe);
    logic [3:0] taps = tap == 0 ? 4'b0000 : 4'b0001 << (tap - 1);
    return {shunt_off, ladder_en, tie_en, taps, strobe};
  endfunction

  task automatic add_step(string step, int tap, int cycles, logic [8:0] step_lines);
    repeat (cycles) begin
      table_lines.push_back(step_lines);
      table_steps.push_back(step);
      table_taps.push_back(tap);
    end
  endtask

  task automatic build_table;
    add_step("open", 0, 4, row(1, 1, 0, 0, 0));
    for (int tap = 1; tap <= 4; tap++) begin
      add_step("select", tap, 16, row(1, 1, 1, tap, 0));
      add_step("strobe", tap, 4, row(1, 1, 1, tap, 1));
      add_step("break", tap, 1, row(1, 1, 1, 0, 0));
    end
    add_step("close", 0, 1, row(1, 0, 0, 0, 0));
  endtask

  // lines expected after a number of rising edges with TM high; done holds them low
  function automatic logic [8:0] expected(int edges);
    int cycle = edges - SYNC_EDGES;
    if (cycle < 1 || cycle > table_lines.size()) return NORMAL;
    return table_lines[cycle-1];
  endfunction

  function automatic string step_name(int edges);
    int cycle = edges - SYNC_EDGES;
    if (cycle < 1) return "synchroniser";
    if (cycle > table_lines.size()) return "done";
    return table_steps[cycle-1];
  endfunction

  // edges needed to reach cycle offset of a step of a tap (tap 0 for open and close)
  function automatic int edges_to(string step, int tap, int offset);
    for (int i = 0; i < table_lines.size(); i++)
      if (table_steps[i] == step && table_taps[i] == tap) return SYNC_EDGES + i + 1 + offset;
    $fatal(1, "the table holds no step %s of tap %0d", step, tap);
  endfunction

  int failures = 0;
  int checks = 0;
  bit checking = 0;
  int edges = 0;

  task automatic check(logic [8:0] wanted, string where);
    checks++;
    if (^lines === 1'bx) begin
      failures++;
      $display("failure at %0t: unknown output, lines %b, %s", $realtime, lines, where);
    end else if (lines !== wanted) begin
      failures++;
      $display("failure at %0t: lines %b, expected %b, %s", $realtime, lines, wanted, where);
    end
  endtask

  // edges the bench has seen with TM high
  always @(posedge CLK or negedge TM)
    if (!TM) edges <= 0;
    else edges <= edges + 1;

  // every cycle, half a period after the rising edge
  always @(negedge CLK)
    if (checking && !TM) check(NORMAL, "TM low");
    else if (checking) check(expected(edges), $sformatf("cycle %0d after TM rose, %s", edges, step_name(edges)));

  initial CLK = 1'b0;
  always #(PERIOD / 2) CLK = ~CLK;

  task automatic raise_tm;
    @(posedge CLK);
    #(TM_DELAY) TM = 1'b1;
  endtask

  // TM falls after a count of edges, and every line must be low before the next edge
  task automatic drop_tm_after(int count, string where);
    repeat (count) @(posedge CLK);
    #(TM_DELAY - CLEAR_TIME) check(expected(edges), $sformatf("just before TM fell in %s", where));
    #(CLEAR_TIME) TM = 1'b0;
    #(CLEAR_TIME) check(NORMAL, $sformatf("%0t after TM fell in %s", CLEAR_TIME, where));
    repeat (3) @(posedge CLK);
  endtask

  task automatic abort_in(string step, int tap, int offset);
    string where = step;
    if (tap != 0) where = $sformatf("%s of tap %0d", step, tap);
    raise_tm;
    drop_tm_after(edges_to(step, tap, offset), where);
  endtask

  int whole;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    build_table;
    whole = SYNC_EDGES + table_lines.size() + 5;

    // reset test: TM rises at 0 and falls at 10 ns, so the asynchronous clear has an edge
    TM = 1'b1;
    #10ns TM = 1'b0;
    #(CLEAR_TIME) check(NORMAL, "after the reset");
    checking = 1;
    repeat (3) @(posedge CLK);

    // a whole sequence, then done
    raise_tm;
    drop_tm_after(whole, "done");

    // TM falls inside each step
    raise_tm;
    drop_tm_after(1, "the synchroniser");
    abort_in("open", 0, 2);
    abort_in("select", 1, 0);
    abort_in("select", 2, 9);
    abort_in("strobe", 1, 3);
    abort_in("strobe", 3, 1);
    abort_in("break", 1, 0);
    abort_in("break", 4, 0);
    abort_in("close", 0, 0);

    // TM rises again for a second whole sequence
    raise_tm;
    drop_tm_after(whole, "done");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

`default_nettype wire
