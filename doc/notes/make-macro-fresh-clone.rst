Macro target on a fresh clone
=============================

``make macro`` stopped on a fresh clone with "layout of column: there is no file build/gds/column.gds". The
target built the leaf netlists and the cosimulation top but not the drawn column, which every bench of the macro
extracts. The macro target now depends on ``all`` (netlists, layout and controller), as the bench, model,
crossings and sign-off targets already did. On a fresh clone with an empty HOME, ``make -n macro`` lists the
xschem netlists, the five Icarus images and the column script ahead of ``signoff sim``, and ``make layout
netlists`` then built the column and the leaf netlists.
