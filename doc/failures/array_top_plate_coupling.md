# Uneven top-plate coupling in the first array

The first drawn array ran the metal4 top-plate strips over the centres of the unit columns, joined them with bars in the gaps next to the centre row, brought TOP out through two column gaps, and ran each lead in the gap beside its column from its own unit to the edge. Extracted, the coupling from each bottom plate to TOP ranged from 0.166 to 0.285 fF, a spread of 4.5 % of a 2.65 fF unit, against the kit's mismatch sigma of 0.41 %. The units next to the bars and to the TOP exits carried the most, and the coupling grew with the length of each unit's lead.

The strips now run in the column gaps and reach each unit by a short stub over its own plate, the bars pass over the dummies of the centre row, and TOP leaves along those bars. Four leads run under each column of plates, which are 0.2 um wider at the sides to hold a via2 over every lead, and every lead runs from the row next to the centre to the edge. The extracted coupling now lies between 0.224 and 0.254 fF, and a unit measures 2.869 to 2.899 fF at tt with mismatch off.
