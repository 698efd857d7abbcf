`timescale 1ps/1ps
// The calibration sequencer from reset, answered from a list of comparator decisions, one for
// each trial state (rep_dir, rep_pu, rep_pd) in the order the sequencer presents them. It
// prints the first trial that has no decision yet and stops, or prints the loaded codes.
module cal_step_tb;
  import sastune_pkg::*;

  localparam int MAX_CLOCKS = 4096;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic cmp_hi = 1'b0;
  logic cmp_lo = 1'b1;
  logic rep_dir;
  logic [CODE_BITS-1:0] rep_pu, rep_pd, rep_pu_code, rep_pd_code, load_pu, load_pd;
  logic searching, cal_done, cal_fail;
  logic [31:0] cal_cycles;

  cal_sequencer dut (
    .clk(clk),
    .rst(rst),
    .cal_en(1'b1),
    .track_en(1'b1),
    .cmp_hi(cmp_hi),
    .cmp_lo(cmp_lo),
    .rep_dir(rep_dir),
    .rep_pu(rep_pu),
    .rep_pd(rep_pd),
    .rep_pu_code(rep_pu_code),
    .rep_pd_code(rep_pd_code),
    .searching(searching),
    .load(),
    .load_pu(load_pu),
    .load_pd(load_pd),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .cal_cycles(cal_cycles)
  );

  always #1000 clk = !clk;

  int decisions[$];

  // decision file: one 0 or 1 a line, # starts a comment
  task automatic read_decisions(input string path);
    int file;
    int value;
    int count;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open decision file %s", path);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      count = $sscanf(line, "%d", value);
      if (count != 1 || (value != 0 && value != 1))
        $fatal(1, "decision file %s: line '%s' is not 0 or 1", path, line);
      decisions.push_back(value);
    end
    $fclose(file);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("decisions=%s", path)) $fatal(1, "no +decisions=FILE");
    read_decisions(path);
    repeat (4) @(negedge clk);
    rst = 1'b0;
  end

  // The comparators decide at each rising edge on the trial that was presented before it.
  int used = 0;
  int clocks = 0;
  logic [2*CODE_BITS:0] last_trial = '1;
  logic [2*CODE_BITS:0] trial;
  logic decision = 1'b0;

  always @(posedge clk) if (!rst) begin
    trial = {rep_dir, rep_pu, rep_pd};
    clocks++;

    if (cal_done || cal_fail) begin
      $display("pu_code = %0d", load_pu);
      $display("pd_code = %0d", load_pd);
      $display("found_pu = %0d", rep_pu_code);
      $display("found_pd = %0d", rep_pd_code);
      $display("cal_fail = %0d", cal_fail);
      $display("cal_word_clocks = %0d", cal_cycles);
      $display("decisions_used = %0d", used);
      $finish;
    end

    if (clocks > MAX_CLOCKS) $fatal(1, "no load within %0d word clocks", MAX_CLOCKS);

    if (searching && trial != last_trial) begin
      if (used == decisions.size()) begin
        $display("trial = %0d %0d %0d", rep_dir, rep_pu, rep_pd);
        $finish;
      end
      decision = decisions[used][0];
      used++;
      last_trial = trial;
    end

    #1;
    cmp_hi = rep_dir ? decision : 1'b0;
    cmp_lo = rep_dir ? 1'b1 : decision;
  end
endmodule
