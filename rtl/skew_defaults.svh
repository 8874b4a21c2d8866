// kascaderx edge-clock skew trim: the training step's parameters (skew_cal's defaults; rx_logic
// leaves them so) and the trim code's reset value. One place: the logic bench and
// kascaderx/train.py read the three lines below with a regular expression (read_skew_defaults);
// keep them in this form. Why these values: rtl/skew_cal.sv.
`ifndef KASCADERX_SKEW_DEFAULTS
`define KASCADERX_SKEW_DEFAULTS
`define SKEW_RESET 8
`define SKEW_WAIT_WORDS 8
`define SKEW_VOTE_WORDS 128
`endif
