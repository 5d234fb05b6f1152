# Recorded runs

Each file holds one run's command, the commit that it ran from, its exit
status and its whole output, stdout and stderr apart. The make targets write
them through tools/runs.py, together with a status file (NAME-status.txt)
that lists every run of the target and its exit status. A target fails when
any of its runs failed. Runs made by hand carry a note saying so.

| files | made by |
|---|---|
| lane-CORNER.txt | `make lane CORNER=...` or `make corners` |
| lane-reference-tt.txt, lane-tt.txt, lane-compare-tt.txt | `make lane-reference` |
| flow.txt | `make flow` |
| r1-, r4-, v1-, r5-, r8-, r7-CORNER.txt | `make reviews`, of which none is recorded here yet |
| unit.txt | `make unit` |
| lane-ac-*.txt | runs of the lane with the AC-coupled clock input that was dropped (doc/notes/lane-clock-input.md) |
| signoff-clean-clone.txt | the printed table of `bash .ci/run` on a clean clone and every figure line of its benches, copied by hand from that run |
| crossed/BENCH-CORNER.txt | `make crossed` or `tools/crossed.py` |
| attempts/ROW-N.txt | recorded attempts at a limit still missed, written by hand from the runs that they name |
