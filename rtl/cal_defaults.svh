// kascaderx calibration: the words a decision of the calibration rule reads (VOTE_WORDS of
// offset_cal, fe_cal and cal_reader, which take it as their default; rx_logic leaves it so).
// One place: the logic bench and the link model read the line below with a regular expression
// (kascaderx/train.py, read_vote_words); keep it in this form. Why 16: rtl/offset_cal.sv.
`ifndef KASCADERX_CAL_DEFAULTS
`define KASCADERX_CAL_DEFAULTS
`define CAL_VOTE_WORDS 16
`endif
