# Datasheet run case

`sinter_pair/` is a cut-down `signoff run` folder of `signoff/sinter_pair.toml` for the tests of `benches/datasheet/`. Most of its logs hold a few lines each, in the form that the benches print them.

The converter logs are cut from real runs. `spec/converter/tt/command.log` and `spec/converter/slow_cold/command.log` are the output of `python3 benches/converter/converter.py --hand CORNER --extracted build/extracted/sp_int1.spice`, on the deck of commit 1c552c0 (quantizer start in UP), from the last `trim_code` line to the end:

```
awk '/^trim_code = /{n=NR} {line[NR]=$0} END{for(i=n;i<=NR;i++) print line[i]}' converter_CORNER.log
```

The parameter lines of the block decks before that line are left out. The converter rows of `spec/values.csv` hold the same figures.
