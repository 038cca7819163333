* INJECTION SELECT
* inj_sel held low; the selftest bench drives it from the sequencer instead.
vsel sel_src 0 0
rsel sel_src sel 1k
