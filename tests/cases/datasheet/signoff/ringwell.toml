include = "signoff/ringwell.limits.toml"

[[spec]]
name = "keeper_ratio_n"
about = "P-well keeper current at its tail's trip over the six idle heads' current"
figure = "keeper.keeper_ratio_n"
min = 1.5

[[spec]]
name = "powerup_release"
about = "Highest flag voltage after RST is released"
figure = "powerup.early_flag_v"
max = 0.1
unit = "V"
