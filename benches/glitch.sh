#!/bin/sh
exec build/venv/bin/python -m idle_aggressor.cli bench glitch --nets tests/cases/nets_proof.toml
