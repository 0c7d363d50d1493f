# Ring layout: abutted guard rings

## Seen

Magic's full DRC flagged "This layer can't abut or partially overlap between subcells" and mcon spacing (mcon.2) where generated devices touched: the series resistor against the tail and the stage NMOS, and the tail sitting on the stage NMOS so that both shared one ring side.

## Cause

Every device comes from Magic's generator with its own guard ring, and the cell boundary runs through the middle of the ring. Two cells placed edge to edge overlap their ring contacts only in part, and Magic refuses contacts that partly overlap between subcells. Rings placed 0.1 to 0.3 µm apart would break the 0.27 µm tap spacing instead.

## Fix

Neighbouring devices are placed at least 0.5 µm apart, ring edge to ring edge. The resistor and the switches moved 0.5 and 1.0 µm to the right, the tail moved 0.5 µm up, and each stage grew from 17.5 to 18.5 µm. The stage NMOS ring is no longer joined to the tail ring; it stays a substrate tap, and the tail, resistor and switch rings carry the vss metal.
