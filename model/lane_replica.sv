`timescale 1ps/1ps

// Replica leg arrays at the calibration pad and the two clocked comparators
module lane_replica
  import lane_model_pkg::*;
(
  input  logic       cal_ck,
  input  logic [5:0] rep_pu,
  input  logic [5:0] rep_pd,
  input  logic       rep_dir,
  input  real        vdd,
  input  real        temp,
  output logic       cmp_hi,
  output logic       cmp_lo,
  output real        pad
);

  initial begin
    cmp_hi = 0;
    cmp_lo = 0;
    pad = 0;
  end

  always @(posedge cal_ck) begin
    real weight[CONDITIONS];
    real conductance;
    if (loaded) begin
      condition_weights(vdd, temp, weight);
      conductance = rep_dir ? leg_conductance(1, rep_pu, weight) : leg_conductance(0, rep_pd, weight);
      pad = replica_pad(rep_dir, conductance, vdd);
      cmp_hi <= pad > 0.75 * vdd + cmp_hi_offset[0];
      cmp_lo <= pad > 0.25 * vdd + cmp_lo_offset[0];
    end
  end

endmodule
