# Start-up file rewritten under a starting run

## Failure

The clean-clone CI run on commit fe1cac0 stopped the dco bench and the
model bench at slow with exit status 1 (dco after 389.5 s of CPU, model
after 72.0 s), while the same benches passed on a clean clone of the same
commit run alone and on a3b76a7 with the whole sign-off.

## Cause

`run_ngspice` wrote the folder's `.spiceinit` in place before every run.
The supply runs and several model-bench runs go two or more at a time in
one folder, and ngspice reads `.spiceinit` as it starts. A file rewritten
in place is empty for a moment, so a run that started then ran without
`ngbehavior=hsa`, `num_threads=1` and the other settings. Such a run takes
another operating point and step control than its partner, which the supply
runs' check before the step rejects. Under the full sign-off the machine is
loaded and the window is wider. A test with four threads rewriting the file
300 times each while a fifth reads it saw part-written contents at once
with the old write.

## Fix

The file is written beside the target under the run's own name and renamed
over it, which replaces it whole. The test now reads only complete
contents. The log of the failed CI run was not kept, so this cause is the
one found, not one read off that run. `.ci/run` now prints the end of any
bench log that stopped on an error.
