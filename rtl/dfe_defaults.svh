// kascaderx DFE mode: the sign-sign LMS loop's parameters (dfe_lms's defaults; rx_logic leaves
// them so) and the DFE step's time-out. One place: the logic bench and kascaderx/train.py read the
// lines below with a regular expression (read_dfe_defaults); keep them in this form. Why these
// values: rtl/dfe_lms.sv and docs/notes/logic-dfe-lms.md.
`ifndef KASCADERX_DFE_DEFAULTS
`define KASCADERX_DFE_DEFAULTS
`define DFE_WAIT_WORDS 4
`define DFE_BLOCK_WORDS 16
`define DFE_WIN_BLOCKS 16
`define DFE_BAL_LIM 8
`define DFE_DLEV_START 32
`define DFE_TIMEOUT 4096
`endif
