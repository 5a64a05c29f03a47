* cowhold im3: one side of the input pair with its cascode, AC at each base level over the input's swing

* The run sets re (half of R_D), f1, and the side's load, cascode base, tail node and base level
* from the macro's operating point. INP drives BN, so the cascode's collector is held at BN's level.
VSL sload 0 {vload}
VSC scasc 0 {vcasc}
VSB sbase 0 {vmid} AC 1
VST stail 0 {vtail}
RSE semit stail {re}
XQS1 sc1 sbase semit 0 npn13G2 selft=0
XQS2 sload scasc sc1 0 npn13G2 selft=0
.csparam vmid={vmid}
.csparam f1={f1}

.control
* current into the cascode's collector, in phase and in quadrature
let step = 0
while step < 31
  setplot const
  let vnow = vmid + (step - 15)*0.01
  alter vsb dc = $&vnow
  ac lin 1 $&f1 $&f1
  let yre = -real(i(vsl))
  let yim = -imag(i(vsl))
  echo "side $&vnow $&yre $&yim"
  setplot const
  let step = step + 1
end
.endc
.end
