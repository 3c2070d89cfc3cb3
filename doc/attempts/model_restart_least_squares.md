# model_restart, attempt 1: least squares over corner, offset share and frequency

The model's settling time after EN was fitted by linear least squares to the settling times of the tune bench's coarse runs on ring_vco's extraction (sign-off run of the `.ci/run` of commit b6119a2), with the corner, the offset current's share and the frequency as columns. Held against the model bench's points (VC = 0.75, 1.25, 1.75 and 2.25 V at the five corners), the worst settling-time difference was 25%, against the row's 10%. The fit was computed on those runs' figures and was not built into vco/model/params.va.

The block's own settling time by the tune bench's rule moves by 60% over 0.5 V of VC at ff_cold_high (1.263 us at 0.75 V, 0.788 us at 1.25 V), which no smooth function of these columns follows.
