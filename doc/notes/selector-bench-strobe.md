# False errors in the selector bench

The selector bench first reported errors that the circuit did not make. Its check window started one bit late, and the sample index assumed the .tran step although linearize on a loaded raw file uses another. The window now starts on the right bit, and the index comes from the time vector.
