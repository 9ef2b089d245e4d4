# Samples

These Liberty files are generated. They are the cell files that `tests/run` wrote in a clean clone of commit 8ec01b4 (`.ci/run` with `CI=true` and an empty HOME, on 2026-12-21): `tt/` from `lib/fresh/tt` and `aged10y/tt/` from `lib/aged10y/tt`. Every file but the new `tt/ICGx2_ASAP7_75t_R.lib`, the ICGx2 CI part, was byte for byte the one of the earlier clean run of commit 331fe81. signoff's `[[rebuilt]]` check in `signoff/ci.toml` and `signoff/ci_aged.toml` compares them with every CI build.

They are copied again from a clean run whenever a change moves a table entry, and this file then names that run.
