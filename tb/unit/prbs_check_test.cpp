#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "Vprbs_check.h"
#include "prbs.hpp"
#include "prbs15.hpp"
#include "verilated.h"

using unit::Prbs15;

namespace {

// prbs_check on its own word clock
class Checker {
public:
    explicit Checker(bool prbs15)
        : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vprbs_check>(context_.get())) {
        top_->prbs15 = prbs15;
        top_->resync = 0;
        top_->clear_errors = 0;
        top_->word = 0;
        top_->clk_word = 0;
        top_->rst_word_n = 0;
        top_->eval();
        tick();
        top_->rst_word_n = 1;
        tick();
    }

    void tick() {
        top_->clk_word = 1;
        top_->eval();
        top_->clk_word = 0;
        top_->eval();
    }

    void send(uint32_t word) {
        top_->word = word;
        tick();
    }

    Vprbs_check& top() { return *top_; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vprbs_check> top_;
};

// 32 bits of the far end a word, bit 0 oldest
class Source {
public:
    explicit Source(bool prbs15, int skip = 0) : prbs15_(prbs15) {
        for (int i = 0; i < skip; ++i) bit();
    }

    uint32_t word() {
        uint32_t w = 0;
        for (int i = 0; i < 32; ++i) w |= static_cast<uint32_t>(bit()) << i;
        return w;
    }

    int bit() { return prbs15_ ? long_.next() : short_.next(); }

private:
    bool prbs15_;
    edesel::Prbs7 short_;
    Prbs15 long_;
};

void lock(Checker& checker, Source& source) {
    for (int i = 0; i < 40 && !checker.top().locked; ++i) checker.send(source.word());
    EXPECT_TRUE(checker.top().locked) << "locks on the sequence";
    EXPECT_TRUE(checker.top().errors == 0) << "no errors while locking";
}

void one_flipped_bit_counts_once(bool prbs15) {
    for (int position : {0, 1, 6, 7, 14, 15, 17, 31}) {
        Checker checker(prbs15);
        Source source(prbs15, 5 + position);
        lock(checker, source);
        for (int i = 0; i < 10; ++i) checker.send(source.word());
        checker.send(source.word() ^ (1u << position));
        for (int i = 0; i < 40; ++i) checker.send(source.word());
        EXPECT_TRUE(checker.top().locked) << "stays locked";
        EXPECT_TRUE(checker.top().errors == 1)
            << "bit " + std::to_string(position) + " flipped counts " + std::to_string(checker.top().errors);

        // two in one word and one in the next
        checker.send(source.word() ^ 0x80000001u);
        checker.send(source.word() ^ 0x00010000u);
        for (int i = 0; i < 40; ++i) checker.send(source.word());
        EXPECT_TRUE(checker.top().errors == 4) << "three more errors counted as three";

        checker.top().clear_errors = 1;
        checker.send(source.word());
        checker.top().clear_errors = 0;
        checker.send(source.word());
        EXPECT_TRUE(checker.top().errors == 0) << "a write clears the count";
    }
}

}  // namespace

TEST(PrbsCheck, prbs7_one_flipped_bit_counts_one_error) { one_flipped_bit_counts_once(false); }

TEST(PrbsCheck, prbs15_one_flipped_bit_counts_one_error) { one_flipped_bit_counts_once(true); }

TEST(PrbsCheck, no_lock_on_a_dead_or_foreign_line) {
    for (bool prbs15 : {false, true}) {
        Checker zeros(prbs15), ones(prbs15), other(prbs15);
        Source foreign(!prbs15);
        for (int i = 0; i < 200; ++i) {
            zeros.send(0);
            ones.send(0xffffffffu);
            other.send(foreign.word());
        }
        EXPECT_TRUE(!zeros.top().locked) << "no lock on zeros";
        EXPECT_TRUE(!ones.top().locked) << "no lock on ones";
        EXPECT_TRUE(!other.top().locked) << "no lock on the other sequence";
    }
}

TEST(PrbsCheck, slipped_bit_unlocks_and_relocks) {
    Checker checker(false);
    Source source(false);
    lock(checker, source);
    source.bit();
    for (int i = 0; i < 8; ++i) checker.send(source.word());
    EXPECT_TRUE(!checker.top().locked || checker.top().errors > 0) << "a slip is seen";
    for (int i = 0; i < 60; ++i) checker.send(source.word());
    EXPECT_TRUE(checker.top().locked) << "relocks after the slip";
}
