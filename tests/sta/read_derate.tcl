# riage: OpenSTA reads a fresh Liberty written by riage ($env(RIAGE_LIB)) and
# the derate file of its report ($env(RIAGE_DERATE), set_timing_derate per
# lib cell and edge); the output must equal read_derate.ok (no warning).
read_liberty $env(RIAGE_LIB)
source $env(RIAGE_DERATE)
puts "derate file read"
