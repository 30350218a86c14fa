dict set spec seed 1
exec touch written_by_spec
