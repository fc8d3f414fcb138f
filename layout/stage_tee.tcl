# Tee stage: R_S from a to the middle and from the middle to b, the series
# switch across both, and one R_P arm from the middle to vss

stage::middle_arm_stage $cell $stage r_series ""
