# Block runs missed their decks in a relative run folder

A ring run started from a scratch script with a relative run folder (`build/work/.../p0_04`) failed at once with
`p0_04/blocks_ring_0.40_0_0.sp: No such file or directory`. benches/spice.py wrote each deck as `folder/name.sp` and
started ngspice inside the folder with that same relative path, so ngspice looked for the folder inside itself.
signoff passes an absolute run folder, so its runs never showed it.

The Runner now resolves its folder to an absolute path before it writes a deck. `make cases` passes
`$(CURDIR)/tests/cases/model_tt.params` as well; signoff starts command benches in the project folder, so the
relative path it passed before also worked there.
