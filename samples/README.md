# Samples

These Liberty files are generated. They are the cell files that `tests/run` wrote in a clean clone of commit b873ab5 (`.ci/run` with `CI=true` and an empty HOME, on 2026-12-22): `tt/` from `lib/fresh/tt` and `aged10y/tt/` from `lib/aged10y/tt`. The `tt/` files were already byte for byte those of that run. The `aged10y/tt/` files are new from it: the delay decks' largest time step of commit b10b02a moved their delay and transition entries, and that commit had not copied them. signoff's `[[rebuilt]]` check in `signoff/ci.toml` and `signoff/ci_aged.toml` compares them with every CI build.

They are copied again from a clean run whenever a change moves a table entry, and this file then names that run.
