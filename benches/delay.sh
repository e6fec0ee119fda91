#!/bin/sh
exec build/venv/bin/python -m idle_aggressor.cli bench delay --nets tests/cases/nets_proof.toml
