# Message names of the kit's Magic DRC file that are not plain deck rules. Each line is
# NAME DECK OFFSET REASON: the deck rule that the probe of the statement must fire, and
# the offset in um from the statement's value to the deck's (deck = Magic + offset). The
# offsets are the deck's own values of the terms after the first, from its rule table.
# A deck rule of - means the message names no rule that the deck reports.

{Cnd.d}                    Cnt.d  0      {misspelt: the deck's poly enclosure of a contact is Cnt.d}
{Gat.a3 exception}         -      0      {an exception to Gat.a3 that the deck has no rule for}
{Grid Rules}               -      0      {names a group of rules, not one}
{x.2}                      -      0      {not a rule of the deck}
{npn13G2}                  -      0      {names a device, not a rule}
{npn13G2L}                 -      0      {names a device, not a rule}
{npn13G2V}                 -      0      {names a device, not a rule}
{nSDB.c + overlaps}        -      0      {a sum with overlaps that the message does not give}
{pSD.e/f}                  -      0      {names both pSD.e and pSD.f}
{M2.c1 - M2.c}             M2.c1  0.005  {Magic's via1 carries the 0.005 um M2.c enclosure}
{M3.c1 - V2.c}             M3.c1  0.005  {Magic's via2 carries the 0.005 um V2.c enclosure}
{M4.c1 - V3.c}             M4.c1  0.005  {Magic's via3 carries the 0.005 um V3.c enclosure}
{M5.c1 - V4.c}             M5.c1  0.005  {Magic's via4 carries the 0.005 um V4.c enclosure}
{V1.a + 2 * M2.c}          V1.a   -0.01  {Magic's via1 carries the 0.005 um M2.c enclosure on both sides}
{V1.b - 2 * M2.c}          V1.b   0.01   {Magic's via1 carries the 0.005 um M2.c enclosure on both sides}
{V1.c - M2.c}              V1.c   0.005  {Magic's via1 carries the 0.005 um M2.c enclosure}
{V1.c1 - M2.c}             V1.c1  0.005  {Magic's via1 carries the 0.005 um M2.c enclosure}
{V2.a + 2 * V2.c}          V2.a   -0.01  {Magic's via2 carries the 0.005 um V2.c enclosure on both sides}
{V2.b - 2 * V2.c}          V2.b   0.01   {Magic's via2 carries the 0.005 um V2.c enclosure on both sides}
{V2.c1 - V2.c}             V2.c1  0.005  {Magic's via2 carries the 0.005 um V2.c enclosure}
{V3.a + 2 * V3.c}          V3.a   -0.01  {Magic's via3 carries the 0.005 um V3.c enclosure on both sides}
{V3.b - 2 * V3.c}          V3.b   0.01   {Magic's via3 carries the 0.005 um V3.c enclosure on both sides}
{V3.c1 - V3.c}             V3.c1  0.005  {Magic's via3 carries the 0.005 um V3.c enclosure}
{V4.a + 2 * V4.c}          V4.a   -0.01  {Magic's via4 carries the 0.005 um V4.c enclosure on both sides}
{V4.b - 2 * V4.c}          V4.b   0.01   {Magic's via4 carries the 0.005 um V4.c enclosure on both sides}
{V4.c1 - V4.c}             V4.c1  0.005  {Magic's via4 carries the 0.005 um V4.c enclosure}
{TV1.a + 2 * TV1.c}        TV1.a  -0.2   {Magic's via5 carries the 0.10 um TV1.c enclosure on both sides}
{TV1.a + 2 * MIM.d}        TV1.a  -0.72  {Magic's MiM contact carries the 0.36 um MIM.d enclosure on both sides}
{TV1.b - 2 * TV1.c}        TV1.b  0.2    {Magic's via5 carries the 0.10 um TV1.c enclosure on both sides}
{TV1.d - TV1.c}            TV1.d  0.1    {Magic's via5 carries the 0.10 um TV1.c enclosure}
{TV2.a + 2 * TV2.c}        TV2.a  -1.0   {Magic's via6 carries the 0.50 um TV2.c enclosure on both sides}
{TV2.b - 2 * TV2.c}        TV2.b  1.0    {Magic's via6 carries the 0.50 um TV2.c enclosure on both sides}
{MIM.c + MIM.d + M5.b}     MIM.c  -0.57  {the sum holds MIM.d 0.36 um and M5.b 0.21 um}
{Rsil.d + Rsil.e + pSD.c}  Rsil.d -0.36  {the sum holds Rsil.e 0.18 um and pSD.c 0.18 um}
{Rsil.d + Rsil.e + pSD.c1} Rsil.d -0.21  {the sum holds Rsil.e 0.18 um and pSD.c1 0.03 um}
{Sal.c + Sal.d}            Sal.c  -0.2   {the sum holds Sal.d 0.20 um}
{Seal.b - pSD.c1}          Seal.b 0.03   {the difference takes pSD.c1 0.03 um}
{pSD.i + pSD.d1}           pSD.i  -0.03  {the sum holds pSD.d1 0.03 um}
{pSD.i1 + pSD.d1}          pSD.i1 -0.03  {the sum holds pSD.d1 0.03 um}
{pSD.j + pSD.c1}           pSD.j  -0.03  {the sum holds pSD.c1 0.03 um}
{pSD.j1 + pSD.c1}          pSD.j1 -0.03  {the sum holds pSD.c1 0.03 um}
{pSD.m + pSD.n}            pSD.m  -0.18  {the sum holds pSD.n 0.18 um}
