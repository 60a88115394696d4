# Path cases (obtrace specification, §8)

What `obtrace.paths.pair_paths` writes for each path of project.toml in each view, written by the
code at commit 997e138 (before the paths came from project.toml [[paths]]; its paths were
a1_pair_b1 and a2_pair_b1 with the side-input ties of `obtrace.sta.path.A21OI_TIES`), with

    python tests/path_cases.py tests/cases/paths --extract

run with `tests/path_cases.py` of the commit that added these files and the package of commit
997e138 (its tree from `git archive 997e138`, first on PYTHONPATH; OBTRACE_SPEC_DIR naming the
specification folder). tests/test_paths.py writes the same files with the current code and holds them
to these byte for byte.

- `pair_<view>.json`: the parallel met1 pair as Magic extracted it in view c, cc and rcc at tt
  (`obtrace.wires.pair.extract_view`, read back by `tests/path_cases.py`), so that the SPEF and the
  deck depend on the path's code alone.
- `<path>/path.v`, `<path>/path.sdc`: the Verilog and SDC (the same in every view).
- `<path>/<view>.spef`: the path's SPEF of the pair (line ends named as pins); the plain view uses
  the rcc wire.
- `<path>/<view>.sp`: the ngspice deck of the path, with the model library's path written as
  `@MODEL_LIB@` and the cell netlist's as `@NETLIST@`.
