[[spec]]
name = "epsilon_adaptation"
figure = "epsilon.ratio"
min = 1.5
about = "epsilon ratio"

[[spec]]
name = "winner_resolution"
figure = "wta.lead_needed_mv"
max = 60
unit = "mV"
about = "lead needed"

[[spec]]
name = "winner_resolution_stretch"
figure = "wta.lead_needed_mv"
max = 40
unit = "mV"
about = "lead needed, stretch"
stretch = true

[[spec]]
name = "model_switch_point"
figure = "model.switch_error_mv"
max = 10
unit = "mV"
about = "model against transistors"

[[spec]]
name = "false_object_rate"
figure = "model.false_object_rate"
max = 1e-3
about = "false objects per row"
stretch = true

[[spec]]
name = "decision_delay"
figure = "delay.winner_ns"
max = 500
unit = "ns"
about = "decision delay"

[[spec]]
name = "wake_to_decision"
figure = "wake.decision_us"
max = 20
unit = "us"
about = "wake to decision"

[[spec]]
name = "bias_startup"
figure = "startup.settle_us"
max = 3
unit = "us"
about = "bias start-up"
