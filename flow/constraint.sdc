# sastune_logic constraints, in ps and fF (asap7)

# clocks
# Each die divides its word clock from its byte clock in one chain, so the two are timed as
# synchronous clocks on their ports. ck500 reaches its port behind two more div2 stages and
# a weaker buffer than ck2, so it can only lag. No die bench prints that phase. We take
# 50 ps as ck500's source latency, and 50 ps either way as uncertainty between the two, so
# that paths between them see a phase of 0 to 100 ps while ports on ck500 see none of it.
create_clock -name tx_ck2 -period 500 [get_ports tx_ck2]
create_clock -name tx_ck500 -period 2000 [get_ports tx_ck500]
create_clock -name rx_ck2 -period 500 [get_ports rx_ck2]
create_clock -name rx_ck500 -period 2000 [get_ports rx_ck500]
set_clock_latency -source 50 [get_clocks {tx_ck500 rx_ck500}]
foreach die {tx rx} {
  foreach {from to} {ck500 ck2 ck2 ck500} {
    set_clock_uncertainty -setup 50 -from [get_clocks ${die}_$from] -to [get_clocks ${die}_$to]
    set_clock_uncertainty -hold 50 -from [get_clocks ${die}_$from] -to [get_clocks ${die}_$to]
  }
}

set tx_clocks [get_clocks {tx_ck2 tx_ck500}]
set rx_clocks [get_clocks {rx_ck2 rx_ck500}]

# derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# port drive and load
# The dies' pins are kit flip-flop and gate inputs a short wire away, about 2 fF.
set data_inputs {}
foreach port [all_inputs] {
  if {[lsearch -exact {tx_ck2 tx_ck500 rx_ck2 rx_ck500} [get_full_name $port]] < 0} {
    lappend data_inputs $port
  }
}
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 2 [all_outputs]

# crossings between the dies
# The two dies' clocks are mesochronous. Every path between them ends on the first stage
# of a two-flop synchroniser, or carries a value that stays still behind a toggle handshake
# until the toggle has passed two flops. Each is bounded to one byte clock from its launch
# pin so that the synchronisers keep their settling time, and has no hold check.
set_max_delay 500 -ignore_clock_latency -from $tx_clocks -to $rx_clocks
set_max_delay 500 -ignore_clock_latency -from $rx_clocks -to $tx_clocks
set_false_path -hold -from $tx_clocks -to $rx_clocks
set_false_path -hold -from $rx_clocks -to $tx_clocks

# asynchronous inputs
# The comparators' decisions enter through two-flop synchronisers and the resets through
# reset_sync, whose release is synchronous. They keep the same bound and no hold check.
set_input_delay 0 -clock tx_ck500 [get_ports {cmp_hi cmp_lo tx_rst}]
set_input_delay 0 -clock rx_ck500 [get_ports rx_rst]
set_max_delay 500 -from [get_ports {cmp_hi cmp_lo tx_rst rx_rst}]
set_false_path -hold -from [get_ports {cmp_hi cmp_lo tx_rst rx_rst}]

# TX bytes to the serialiser
# The serialiser's 8:4 stage captures d on falling c2, half a byte clock after the rising
# ck2 at the port (tx_serializer, "8:4 at 2 GHz"). No bench prints its set-up time or the
# ck2 buffer's delay behind c2. The lane bench's TX timing run shows the die taking bytes
# that change one kit flip-flop delay after rising ck2 (its "word sources" line), and we
# keep 60 ps before the falling edge for the 8:4 stage's set-up and the ck2 buffer.
set_output_delay 60 -max -clock tx_ck2 -clock_fall [get_ports tx_d*]
set_output_delay 0 -min -clock tx_ck2 -clock_fall [get_ports tx_d*]

# RX bytes from the demux
# The 4:8 demux's outputs change after falling ck2 (sastune_rx, "demux 4:8 at 2 GHz").
# No bench prints its clock-to-output time. The lane bench checks that q holds still from
# 15 ps before to 12 ps after each RX ck2 rising edge, so q settles at most 235 ps after
# the falling edge. mon_q comes from the monitor's sampler through the same stage timing.
set_input_delay 235 -max -clock rx_ck2 -clock_fall [get_ports {rx_q* mon_q}]
set_input_delay 0 -min -clock rx_ck2 -clock_fall [get_ports {rx_q* mon_q}]

# code registers
# The code registers load on the rising edge of code_ld (term_ld), which the logic raises
# at least one byte clock after the codes change (five at the TX, one to four at the RX).
# The update bench gives the registers codes that settle 600 ps ahead of each load; no
# bench prints the registers' own set-up. Codes and loads must settle within 400 ps of
# their ck2 edge, which leaves at least 100 ps before the load that follows a cycle later.
set code_tx [get_ports {pu_code* pd_code* code_ld}]
set code_rx [get_ports {term_pu* term_pd* term_ld}]
set_output_delay 100 -max -clock tx_ck2 $code_tx
set_output_delay 0 -min -clock tx_ck2 $code_tx
set_output_delay 100 -max -clock rx_ck2 $code_rx
set_output_delay 0 -min -clock rx_ck2 $code_rx

# word clock ports
# The host side of the registers and payloads, the replica codes, the delay lines and the
# flags are timed by no die bench. Their flops sit behind a tree like ours, so their budgets
# count from the mean clock arrival at our registers once the tree is built, and each gets a
# fifth of the word clock outside. term_en follows short_mode on the RX word clock.
source /opt/signoff/sdc.tcl
set tx_word [at_mean_arrival tx_ck500]
set rx_word [at_mean_arrival rx_ck500]
set tx_word_inputs [get_ports {reg_we reg_addr* reg_wdata* tx_payload*}]
set tx_word_outputs [get_ports {reg_rdata* rep_pu* rep_pd* rep_dir cal_done cal_fail}]
set rx_word_outputs [get_ports {rx_payload* dly* mon_dly* train_done slot_lock lock_lost term_en}]
set_input_delay {*}$tx_word -max 400 $tx_word_inputs
set_input_delay {*}$tx_word -min 0 $tx_word_inputs
set_output_delay {*}$tx_word -max 400 $tx_word_outputs
set_output_delay {*}$tx_word -min 0 $tx_word_outputs
set_output_delay {*}$rx_word -max 400 $rx_word_outputs
set_output_delay {*}$rx_word -min 0 $rx_word_outputs

# train_fail is the RX's flag or the TX watchdog's, so it is timed from both word clocks.
# Each part of it is timed against its own die's word clock only.
set_output_delay {*}$tx_word -max 400 [get_ports train_fail]
set_output_delay {*}$tx_word -min 0 [get_ports train_fail]
set_output_delay {*}$rx_word -max 400 -add_delay [get_ports train_fail]
set_output_delay {*}$rx_word -min 0 -add_delay [get_ports train_fail]
set_false_path -from $tx_clocks -through [get_ports train_fail] -to $rx_clocks
set_false_path -from $rx_clocks -through [get_ports train_fail] -to $tx_clocks
