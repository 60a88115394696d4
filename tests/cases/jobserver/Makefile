# The job server test's make run (tests/test_jobserver.py): each target NAME.json is one process
# of decks.py that runs DECKS ngspice decks through obtrace's runner and writes its tool runs to
# NAME.json. Run with -C <a scratch folder> -f <this file> -j N.
#   PYTHON     the interpreter (obtrace importable from it)
#   TARGETS    the processes
#   LAST       a further process, run once every one of TARGETS has ended
#   FAIL       processes whose decks fail (decks.py --fail)
#   RECURSIVE  yes: recipes marked `+`, so that make passes its job server pipe to them under
#              --jobserver-style=pipe (make reads the mark before expanding the line)
HERE := $(dir $(lastword $(MAKEFILE_LIST)))
PYTHON ?= python3
TARGETS ?= t1 t2 t3 t4 t5 t6
LAST ?=
DECKS ?= 4
FAIL ?=
RECURSIVE ?=

RUN = $(PYTHON) $(HERE)decks.py --name $* --decks $(DECKS) --out $@ \
      $(if $(filter $*,$(FAIL)),--fail)

.PHONY: all
all: $(TARGETS:=.json) $(LAST:=.json)

$(LAST:=.json): $(TARGETS:=.json)

ifeq ($(RECURSIVE),yes)
%.json:
	+$(RUN)
else
%.json:
	$(RUN)
endif
