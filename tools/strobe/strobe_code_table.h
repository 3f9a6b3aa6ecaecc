//------------------------------------------------------------------------------
// strobe_code_table.h  strobe code to release tap and clock polarity
//------------------------------------------------------------------------------
#pragma once

namespace letdiv {

// g rises with the main output's rising edge, five VCO half-cycles after its
// fall, and the tap after chain latch n releases the copy n - 1 half-cycles
// after that on the straight clock. The first chain latch runs on the main's
// clock, so on the inverted one it is transparent together with the second
// and every tap comes one half-cycle earlier. Tap 1 sits after latch 12, one
// output period after latch 2, because a tap after latch 2 would end the
// release pulse within a half-cycle of g on the inverted clock, too short to
// preset the copy.
struct StrobeCode {
    int  tap;
    bool invert;
};

constexpr int strobe_code_count = 10;
constexpr int strobe_tap_count = 5;

// Odd codes run the copy on the inverted clock, because the copy's own edges
// can only sit an even number of half-cycles from the main divider's on the
// same clock. Taps 1 to 5 take codes 5 and 6, 7 and 8, 9 and 0, 1 and 2, 3
// and 4, as the decode of the divider does.
constexpr StrobeCode strobe_code_table[strobe_code_count] = {
    // tap  invert
    {3,     false},     // code 0
    {4,     true},      // code 1
    {4,     false},     // code 2
    {5,     true},      // code 3
    {5,     false},     // code 4
    {1,     true},      // code 5
    {1,     false},     // code 6
    {2,     true},      // code 7
    {2,     false},     // code 8
    {3,     true},      // code 9
};

// chain latch of each tap
constexpr int strobe_tap_latch(int tap)
{
    return tap == 1 ? 12 : 2 * tap;
}
// release in half-cycles after the main output's fall
constexpr int strobe_tap_release(int tap, bool invert)
{
    return 5 + strobe_tap_latch(tap) - 1 - (invert ? 1 : 0);
}

constexpr int strobe_release(int code)
{
    return strobe_tap_release(strobe_code_table[code].tap, strobe_code_table[code].invert);
}

// table against its rule
constexpr bool strobe_code_table_follows_rule()
{
    for (int k = 0; k < strobe_code_count; ++k) {
        bool odd = k % 2 == 1;
        int tap = ((k + 1) / 2 + 2) % strobe_tap_count + 1;
        if (strobe_code_table[k].tap != tap || strobe_code_table[k].invert != odd)
            return false;
    }
    return true;
}

static_assert(strobe_code_table_follows_rule(), "strobe code table breaks its rule");

}  // namespace letdiv
