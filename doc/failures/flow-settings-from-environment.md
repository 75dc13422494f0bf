# Flow settings from the environment were ignored

Trial settings for the OpenROAD flow (MATCH_CELL_FOOTPRINT, CORE_UTILIZATION, SETUP_SLACK_MARGIN) were first passed as environment variables to `make`. Three trial runs gave the same slack to the picosecond as the base run, because `flow/config.mk` assigns those variables with `export X = ...`, and a makefile's assignment overrides the environment. The trials were repeated with the settings as `make` arguments, which override the makefile, and then differed.

Only NUM_CORES is meant to come from the environment, so `flow/config.mk` sets it with `?=`. A trial setting must be given on the `make` command line.
