# An example chain file of five clock-domain crossings. Its clocks are made up for
# the example and are not those of any design; each user's own come from their design.
#
#   resfit mtbf --chains tests/cases/chains.toml
#
# Frequencies in MHz, settling times in ps. data_mhz is f_D, the changes of the
# crossing data per microsecond. settling_ps, one for each resolving stage, comes from
# STA once the synchronizer is timed; without it S is estimated from the table.

required_years = 1000.0

[[crossing]]
name = "slow_to_fast"
source_mhz = 25.0
destination_mhz = 200.0
duty = 0.5
data_mhz = 2.5
stages = 2
cell = "sg13g2_dfrbp_1"

[[crossing]]
name = "fast_to_slow"
source_mhz = 400.0
destination_mhz = 100.0
duty = 0.5
data_mhz = 10.0
stages = 2
cell = "sg13g2_dfrbp_1"

[[crossing]]
name = "near_equal"
source_mhz = 240.0
destination_mhz = 250.0
duty = 0.45
data_mhz = 24.0
stages = 3
cell = "sg13g2_dfrbp_1"

[[crossing]]
name = "timed_with_wire"
source_mhz = 50.0
destination_mhz = 500.0
duty = 0.5
data_mhz = 5.0
stages = 2
cell = "sg13g2_dfrbp_1"
settling_ps = [1550.0]

[[crossing]]
name = "latch_pair"
source_mhz = 20.0
destination_mhz = 100.0
duty = 0.5
data_mhz = 2.0
stages = 2
cell = "sg13g2_dlhq_1"
phases = ["high", "low"]
required_years = 10000.0
