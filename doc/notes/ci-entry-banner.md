# CI entry ran make test twice

## Cause

An edit that added the core count to the `make test` line of .ci/run replaced the first "make test" in the file, which stood in the banner comment. The banner's line was cut there, and a bare `make test JOBS="$(nproc)"` line came before `set -euo pipefail`, the apt installs and the tool checks. A clean-clone run of .ci/run then ran the whole sign-off twice, the first time without the script's settings, so a failure in that pass would not have stopped it (38.8 minutes for the first pass, and the second was stopped).

## Fix

The banner is restored, and `make test` stands once, as the script's last line.
