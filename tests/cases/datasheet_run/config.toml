# Rows of the hand-written run: one a kind (corners, at conditions, samples,
# sigma, no limit, both limits, low band by LO and by model figure)

[[spec]]
name   = "conv_gain"
figure = "rx.gain_db"
min    = 18
unit   = "dB"
about  = "Conversion gain, worse of I and Q"
at     = {flo = [11.45e9, 11.65e9]}

[[spec]]
name   = "conv_gain_lowband"
figure = "rx.gain_db"
min    = 18
unit   = "dB"
about  = "Conversion gain in the low band"
at     = {flo = [10.30e9, 10.70e9], flo_mid = 10.5e9}

[[spec]]
name   = "divider_range_span"
figure = "div.ratio"
min    = 1.9999
max    = 2.0001
about  = "Divide ratio at the span's LO ends"
at     = {flo = [10.30e9, 11.70e9]}

[[spec]]
name    = "nf_cascade"
figure  = "model.nf_db"
unit    = "dB"
about   = "Cascaded noise figure, an estimate from the model"
stretch = true

[[spec]]
name    = "iq_phase_mismatch_lowband"
figure  = "model.iq_phase_low_deg"
max     = 3.7
unit    = "deg"
about   = "I/Q phase error under mismatch in the low band, model"
samples = 2

[[spec]]
name      = "offset_i"
figure    = "rx.offset_i_mv"
max       = 1
unit      = "mV"
about     = "I baseband offset, standard deviation"
samples   = 2
statistic = "sigma"
stretch   = true
