* fourth-order Butterworth low-pass {{ name }} from two KHN biquad sections
* The high-Q section comes first, so the low-Q section filters its noise. Its LP
* current flows into IN of the second section, which sits at VCM. Both VDTAs'
* IBIAS diodes sit on the one IBIAS pin and share its current equally.
* Outputs that the cascade leaves unused are tied where the biquad's benches
* return them: each BP copy to VCM, and each HP plate to VSS.
.subckt {{ name }} VDD VSS IBIAS VCM IN LP
Xs1 VDD VSS IBIAS VCM IN MID VCM VSS {{ first }}
Xs2 VDD VSS IBIAS VCM MID LP VCM VSS {{ second }}
.ends {{ name }}
