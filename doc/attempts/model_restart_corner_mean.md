# model_restart, attempt 2: each corner's mean settling time

Each fitted corner's settling time was taken as the mean over its fitted coarse runs of the tune bench on ring_vco's extraction (sign-off run of the `.ci/run` of commit b6119a2), with no dependence on VC. Held against the model bench's points, the worst settling-time difference was 32%, against the row's 10%. It was computed on those runs' figures and was not built into vco/model/params.va.
