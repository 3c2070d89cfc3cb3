# model_restart, attempt 3: linear interpolation in VC

The settling time was interpolated linearly in VC between the fitted coarse runs of each corner of the tune bench on ring_vco's extraction (sign-off run of the `.ci/run` of commit b6119a2). Held against the model bench's points, the worst settling-time difference was 23%, at ff_cold_high and VC = 1.25 V, against the row's 10%. It was computed on those runs' figures and was not built into vco/model/params.va.

The kept fit, each fitted corner's first and last in-band runs, gives 29.2% (ff_cold_high at 0.75 V) in the model bench (doc/results.rst, The VCO's views). Between points 0.25 V apart the block's settling time moves by up to 43% (0.881 and 1.258 us at ss_hot_low, 1.0 and 1.25 V), so the 10% row is out of reach for a model that is smooth in VC.
