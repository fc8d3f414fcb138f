# Bridged-T stage: Z0 arms from a to the middle and from the middle to b,
# R_BR with the series switch across both, and one R_P arm from the middle
# to vss

stage::middle_arm_stage $cell $stage r_arm r_bridge
