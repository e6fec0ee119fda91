#!/bin/sh
# CI gates a fixed sample of the proof set, and make proof gates all of it.
exec build/venv/bin/python -m idle_aggressor.cli bench glitch --nets tests/cases/nets_proof.toml --net m2_l50
