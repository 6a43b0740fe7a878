* Model library of the section reader's tests

.lib one
.param one_scale=1
* a comment inside the section
.include one/params.spice
.include "one/params.spice"

.param
+ one_width=2
.endl one

.lib two
.lib "library.spice" one
.endl two

.lib four
.param four_scale=4
.endl three

.lib five
.include one/absent.spice
.endl five

.lib three
.param three_scale=3
