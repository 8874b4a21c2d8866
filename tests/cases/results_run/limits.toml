[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "channel_loss"
figure = "channel.loss_8g_db"
unit = "dB"
about = "Channel loss"
min = 15
corners = ["tt"]

[[spec]]
name = "prbs"
figure = "lane.bit_errors"
unit = ""
about = "PRBS7 bit errors, every corner"
max = 0

[[spec]]
name = "prbs_bits"
figure = "lane.bits_checked"
unit = "bits"
about = "Bits compared"
min = 254

[[spec]]
name = "eye_height_ss"
figure = "lane.eye_height_mv"
unit = "mVppd"
about = "Eye height, slow"
min = 60
corners = ["ss"]

[[spec]]
name = "eye_width_ss"
figure = "lane.eye_width_ui"
unit = "UI"
about = "Eye width, slow"
min = 0.4
corners = ["ss"]

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
unit = "mVppd"
about = "Eye height"
min = 60
stretch = true

[[spec]]
name = "eye_width"
figure = "lane.eye_width_ui"
unit = "UI"
about = "Eye width"
min = 0.4
stretch = true

[[spec]]
name = "latency_ss"
figure = "lane.latency_ui"
unit = "UI"
about = "Latency, slow"
max = 24
corners = ["ss"]

[[spec]]
name = "energy_tt"
figure = "lane.energy_pj_per_bit"
unit = "pJ/bit"
about = "Energy"
max = 1
corners = ["tt"]

[[spec]]
name = "pd_eye_error"
figure = "lane.pd_eye_error_pct"
unit = "%"
about = "Model against lane"
max = 20

[[spec]]
name = "ctle_peaking_ss"
figure = "ctle.peaking_db"
unit = "dB"
about = "Peaking, slow"
min = 12
corners = ["ss"]

[[spec]]
name = "slicer_offset_trimmed"
figure = "slicer.offset_trimmed_mv"
unit = "mV"
about = "Slicer offset"
max = 10

[[spec]]
name = "frontend_offset_trimmed"
figure = "ctle.frontend_offset_trimmed_mv"
unit = "mV"
about = "Front-end offset"
max = 10

[[spec]]
name = "pi_step_ss"
figure = "pi.step_ps"
unit = "ps"
about = "PI step, slow"
max = 3
corners = ["ss"]

[[spec]]
name = "pi_inl_ss"
figure = "pi.inl_ps"
unit = "ps"
about = "PI INL, slow"
max = 6
corners = ["ss"]

[[spec]]
name = "model_eye_height_ss"
figure = "model.eye_height_mv"
unit = "mV"
about = "Model eye, slow"
min = 60
corners = ["ss"]

[[spec]]
name = "timing_margin"
figure = "lane.model_timing_margin_ui"
unit = "UI"
about = "Margin"
min = 0.25
stretch = true

[[spec]]
name = "timing_margin_noise"
figure = "lane.timing_margin_noise_ui"
unit = "UI"
about = "Margin with noise"
min = 0.25
stretch = true

[[spec]]
name = "cdr_lock"
figure = "lane.model_cdr_lock_us"
unit = "us"
about = "CDR lock"
max = 4
stretch = true
