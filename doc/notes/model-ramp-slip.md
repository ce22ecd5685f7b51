# Model ramp: loss of lock from the slip rule while in lock

Every temperature ramp raised the loss-of-lock flag, seven to nine times a ramp, at both ratios and
in both directions (model, `model/typical.params`, KI = 3). A probe of the lock detector showed that
each loss came from the slip rule alone: the count was 1023 to 1025, the fine code far from the
rails, and the detector's error within 2 ps.

Cause: near an integer fine code the sigma-delta gives a pulse only every few tens of cycles. Each
pulse moves the feedback edge by about 1.7 ps, and the proportional path brings it back to the
bang-bang threshold from one side over 40 to 70 cycles. The bang-bang sign then holds for two
32-cycle windows in a row, which the controller reads as a slip, and in auto mode it returns to the
band search. The band search's codes (64 and 192) then set the ramp's fine extremes.

A copy of the RTL with the slip rule removed, run outside the project and never committed, tracked
every ramp with no flag and the fine code within 28 to 73 %.

Fix, in the controller: a slip needs more than a held sign, for example a held sign over a window
much longer than the proportional path's recovery, or a held sign together with a count error. The
model keeps the ramp as it is, since the ramp rows judge the controller as built.

A second finding of the same kind: started 60 fine codes off the target in manual tracking, the
loop slipped cycles for 3000 cycles while the lock detector set locked four times, since a beat
puts both signs into every 32-cycle window. Loss of lock then followed from the count.

A larger KI moves the accumulator's fraction fast enough that the sign no longer holds for two
windows: at KI = 6 the ramps with the RTL as built raised no flag at both ratios and in both
directions, with the typical parameters and with the tt block measurement, the fine code within
28..73 %. The 1 ps transfer then peaks at 1.33 dB (N = 32) and 1.41 dB (N = 31) with the tt block
measurement, against 0.74 and 0.80 dB at KI = 3, and at KI = 12 it peaks at 2.5 and 2.8 dB. So KI = 6
meets both rows at tt with less than 0.2 dB to spare, and a mended slip rule at KI = 3 leaves the
peaking its margin; the slow and fast corners have not been run.

Mended in the controller (doc/notes/rtl-slip-rule.md): a slip is now a lock window whose feedback
edges differ from its cycles, counted from a Gray word sampled on the falling reference edge, and
lock needs exact counts as well as both signs. The ramps then raised no flag at either ratio or in
either direction, with typical parameters and with the block measurements of the sign-off run
(doc/model.md).
